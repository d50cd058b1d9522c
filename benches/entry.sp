Entry into test mode with the sensor quiet and the tester pin at its quiescent current
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}

* TEST PIN DRIVE
* With start at vdd the operating point is the settled test mode. The transient runs with start at 0,
* so it begins in normal mode and test rises over 10 us from the first instant, where settling counts.
.param start={vdd} rise=10u
Vtest tdrive 0 pwl(0 {start} {rise} {vdd})
Isens 0 sens 0
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)

* SETTLED LEVEL IN TEST MODE
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the test-mode operating point is not the working state"
end
let level = v(out)
wrdata level.data level

* ENTRY FROM NORMAL MODE
alterparam start=0
reset
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the normal-mode operating point is not the working state"
end

tran 50u 40m 0 100u
let out_entry = v(out)
wrdata entry.data out_entry

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
