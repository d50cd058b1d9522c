Quiescent supply current with the reference
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Isens 0 sens 0
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm) i(Vdd)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end

tran 100u 20m 0 200u
meas tran idd avg i(Vdd) from=10m to=20m
meas tran drift_out pp v(out) from=10m to=20m
let idd_ua = -1e6*idd
let drift_mv = 1000*drift_out
print idd_ua drift_mv

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
