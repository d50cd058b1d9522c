Supply rejection and the output's answer to a 100 mV supply step
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

* SUPPLIES
* The step stays inside 1.62 V to 1.98 V, so it goes down first where vdd + 0.1 V would pass 1.98 V.
.param step={vdd + 0.1 > 1.98 ? -0.1 : 0.1} first=0.2m back=3.2m stop=6.2m
Vstepped vdd_stepped 0 dc {vdd} ac 1 pwl(0 {vdd} {first} {vdd} {first + 1u} {vdd + step}
+ {back} {vdd + step} {back + 1u} {vdd})
.csparam first={first} back={back} stop={stop}
Vsteady vdd_steady 0 {vdd}
Vtest tdrive 0 0

* CHANNELS
Isens_stepped 0 sens_stepped 0
Itin_stepped 0 tin_stepped 0
Xstepped vdd_stepped sens_stepped tin_stepped tdrive out_stepped fixture
Isens_steady 0 sens_steady 0
Itin_steady 0 tin_steady 0
Xsteady vdd_steady sens_steady tin_steady tdrive out_steady fixture

.control
save v(out_stepped) v(out_steady) v(vdd_stepped)
+ v(xstepped.xdut.ota_out) v(xstepped.xdut.vcm) v(xsteady.xdut.ota_out) v(xsteady.xdut.vcm)
op
if abs(v(xstepped.xdut.ota_out) - v(xstepped.xdut.vcm)) > 0.1
  echo "Error: the stepped channel is not in the working state"
end
if abs(v(xsteady.xdut.ota_out) - v(xsteady.xdut.vcm)) > 0.1
  echo "Error: the steady channel is not in the working state"
end

* SUPPLY REJECTION
ac dec 10 5 2k
meas ac supply_10hz find vm(vdd_stepped) at=10
meas ac out_10hz find vm(out_stepped) at=10
meas ac supply_1khz find vm(vdd_stepped) at=1k
meas ac out_1khz find vm(out_stepped) at=1k
let rejection_10hz_db = 20*log10(supply_10hz/out_10hz)
let rejection_1khz_db = 20*log10(supply_1khz/out_1khz)
print rejection_10hz_db rejection_1khz_db

* SUPPLY STEP
* The difference of the two outputs is taken against its value at the first step, so a mismatch
* sample's offset between the channels does not count as shift.
tran 5u $&stop 0 10u
meas tran supply_low min v(vdd_stepped)
meas tran supply_high max v(vdd_stepped)
if abs(supply_high - supply_low - 0.1) > 1m
  echo "Error: the stepped supply did not move by 100 mV"
end
let difference = v(out_stepped) - v(out_steady)
meas tran difference_before find difference at=$&first
let excursion = abs(difference - difference_before)
meas tran first_peak max excursion from=$&first to=$&back
meas tran return_peak max excursion from=$&back to=$&stop
let step_first_mv = 1000*first_peak
let step_return_mv = 1000*return_peak
let peaks = vector(2)
let peaks[0] = first_peak
let peaks[1] = return_peak
let step_shift_mv = 1000*vecmax(peaks)
print step_first_mv step_return_mv step_shift_mv

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
