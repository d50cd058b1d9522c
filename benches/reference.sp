Transimpedance with the reference current 10 % either side of 100 nA
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* CHANNELS
Isens_low 0 sens_low dc 0 ac 1
Itin_low 0 tin_low 0
Xlow vdd sens_low tin_low tdrive out_low fixture reference=90n
Isens_high 0 sens_high dc 0 ac 1
Itin_high 0 tin_high 0
Xhigh vdd sens_high tin_high tdrive out_high fixture reference=110n

.control
save v(out_low) v(out_high) v(xlow.xdut.ota_out) v(xlow.xdut.vcm) v(xhigh.xdut.ota_out) v(xhigh.xdut.vcm)
op
if abs(v(xlow.xdut.ota_out) - v(xlow.xdut.vcm)) > 0.1
  echo "Error: the 90 nA channel is not in the working state"
end
if abs(v(xhigh.xdut.ota_out) - v(xhigh.xdut.vcm)) > 0.1
  echo "Error: the 110 nA channel is not in the working state"
end

* The exponent of z10 in iref, -1 where every current of the chain follows the reference.
ac dec 10 5 20
meas ac z_low find vm(out_low) at=10
meas ac z_high find vm(out_high) at=10
let z10_90na_mohm = z_low/1e6
let z10_110na_mohm = z_high/1e6
let iref_exponent = ln(z_high/z_low)/ln(110/90)
print z10_90na_mohm z10_110na_mohm iref_exponent

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
