Start-up from supply ramps and from ota_out held at either rail
.include fixture.spice

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* SUPPLY RAMPS
* Each channel's reference hangs from its own ramped supply.
Vramp vdd_ramp 0 pwl(0 0 10u {vdd})
Isens_ramp 0 sens_ramp 0
Itin_ramp 0 tin_ramp 0
Xramp vdd_ramp sens_ramp tin_ramp tdrive out_ramp fixture

Vramp_1m vdd_ramp_1m 0 pwl(0 0 1m {vdd})
Isens_ramp_1m 0 sens_ramp_1m 0
Itin_ramp_1m 0 tin_ramp_1m 0
Xramp_1m vdd_ramp_1m sens_ramp_1m tin_ramp_1m tdrive out_ramp_1m fixture

Vramp_20m vdd_ramp_20m 0 pwl(0 0 20m {vdd})
Isens_ramp_20m 0 sens_ramp_20m 0
Itin_ramp_20m 0 tin_ramp_20m 0
Xramp_20m vdd_ramp_20m sens_ramp_20m tin_ramp_20m tdrive out_ramp_20m fixture

* OTA OUTPUT STARTED AT EITHER RAIL
Isens_low 0 sens_low 0
Itin_low 0 tin_low 0
Xlow vdd sens_low tin_low tdrive out_low fixture
Isens_high 0 sens_high 0
Itin_high 0 tin_high 0
Xhigh vdd sens_high tin_high tdrive out_high fixture
.ic v(xlow.xdut.ota_out)=0 v(xhigh.xdut.ota_out)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out_ramp) v(out_ramp_1m) v(out_ramp_20m) v(out_low) v(out_high) v(xlow.xdut.ota_out) v(xlow.xdut.vcm)

* QUIESCENT LEVEL
* The level comes from an operating point checked for the working state, so a channel that locks
* up at a rail can never read as settled.
op
if abs(v(xlow.xdut.ota_out) - v(xlow.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end
let level = v(out_low)
wrdata level.data level

* Settling counts from the start of every ramp, so the 20 ms ramp's own rise is inside its figure.
tran 50u 150m 0 100u
wrdata startup.data v(out_ramp) v(out_ramp_1m) v(out_ramp_20m) v(out_low) v(out_high)
.endc
.end
