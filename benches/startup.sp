Start-up from supply ramps and from ota_out held at either rail
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

* One channel runs every start in turn, because five channels in one transient share its
* smallest time step and took over 30 minutes at fast and hot corners.
.param start={vdd} rise=10u hold_low=0 hold_high=0
Vsupply vdd 0 pwl(0 {start} {rise} {vdd})
Vtest tdrive 0 0
Isens 0 sens 0
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

* RAIL HOLD
* A bench stimulus, not part of the channel: for the first millisecond 100 Ohm pulls ota_out to the
* chosen rail against the OTA's output stage, and then it lets go within 10 us.
Vhold_gate hold_gate 0 pwl(0 1 1m 1 1.01m 0)
Bhold xbench.xdut.ota_out 0 i = v(hold_gate)*({hold_low}*v(xbench.xdut.ota_out)
+ + {hold_high}*(v(xbench.xdut.ota_out) - {vdd}))/100

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)

* QUIESCENT LEVEL
* The level comes from an operating point checked for the working state, so a channel that locks
* up at a rail can never read as settled.
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end
let level = v(out)
wrdata level.data level

* OTA OUTPUT HELD AT EITHER RAIL
* A step of up to 200 us moves settle_ms by under 0.11 ms against 100 us at tt, ss_cold, ff_hot and sf_cold,
* for 38 % less processor time.
alterparam hold_low=1
reset
tran 50u 150m 0 200u
let out_low = v(out)
wrdata startup_low.data out_low

alterparam hold_low=0
alterparam hold_high=1
reset
tran 50u 150m 0 200u
let out_high = v(out)
wrdata startup_high.data out_high

* SUPPLY RAMPS
* Settling counts from the start of every ramp, so the 20 ms ramp's own rise is inside its figure.
alterparam hold_high=0
alterparam start=0
reset
tran 50u 150m 0 200u
let out_ramp = v(out)
wrdata startup_ramp.data out_ramp

alterparam rise=1m
reset
tran 50u 150m 0 200u
let out_ramp_1m = v(out)
wrdata startup_ramp_1m.data out_ramp_1m

alterparam rise=20m
reset
tran 50u 150m 0 200u
let out_ramp_20m = v(out)
wrdata startup_ramp_20m.data out_ramp_20m

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
