Transimpedance from the sensor to the buffer output
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Isens 0 sens dc 0 ac 1
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end

ac dec 20 1 1k
wrdata ac.data vm(out)

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
