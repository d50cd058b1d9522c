Recovery from a 200 nA, 10 ms overload of either sign
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* OVERLOADS
Ipositive 0 sens_positive dc 0 pulse(0 200n 10m 10u 10u 10m 1)
Itin_positive 0 tin_positive 0
Xpositive vdd sens_positive tin_positive tdrive out_positive fixture
Inegative 0 sens_negative dc 0 pulse(0 -200n 10m 10u 10u 10m 1)
Itin_negative 0 tin_negative 0
Xnegative vdd sens_negative tin_negative tdrive out_negative fixture

.control
set wr_singlescale
set wr_vecnames
save v(out_positive) v(out_negative) v(sens_negative) v(tin_negative) v(xnegative.xdut.xbody.ain)
+ v(xpositive.xdut.ota_out) v(xpositive.xdut.vcm)
op
if abs(v(xpositive.xdut.ota_out) - v(xpositive.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end
let level = v(out_positive)
wrdata level.data level

tran 20u 60m 0 100u
wrdata overload.data v(out_positive) v(out_negative) v(sens_negative) v(tin_negative) v(xnegative.xdut.xbody.ain)

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
