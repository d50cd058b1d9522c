Output quiescent level against the mismatch-free level
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Isens 0 sens 0
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)

* SAMPLE WITH MISMATCH
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the mismatch sample is not in the working state"
end
let sample_level = v(out)
set sample_volts = "$&sample_level"

* SAME CIRCUIT WITHOUT MISMATCH
* Vectors of the first run are gone after reset, so the sample's level is carried in a variable.
alterparam mc_mm_switch=0
reset
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the mismatch-free circuit is not in the working state"
end
let level_mv = 1000*$sample_volts
let nominal_mv = 1000*v(out)
let dev_mv = abs(level_mv - nominal_mv)
print level_mv nominal_mv dev_mv

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
