Double-exponential sensor pulses of 2 nA and 50 nA peak
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Itin_small 0 tin_small 0
Itin_large 0 tin_large 0

* SENSOR PULSES
* i(t) = I0 (exp(-t/102.4m) - exp(-t/3.2m)) peaks 11.45 ms after its start at 0.8663 I0.
.param small_peak=2n large_peak=50n shape=0.86632
Ismall 0 sens_small dc 0 exp(0 {small_peak/shape} 10m 3.2m 10m 102.4m)
Ilarge 0 sens_large dc 0 exp(0 {large_peak/shape} 10m 3.2m 10m 102.4m)
Xsmall vdd sens_small tin_small tdrive out_small fixture
Xlarge vdd sens_large tin_large tdrive out_large fixture

.control
set wr_singlescale
set wr_vecnames
save v(out_small) v(out_large) v(xsmall.xdut.ota_out) v(xsmall.xdut.vcm) v(xlarge.xdut.ota_out) v(xlarge.xdut.vcm)
op
if abs(v(xsmall.xdut.ota_out) - v(xsmall.xdut.vcm)) > 0.1
  echo "Error: the 2 nA channel is not in the working state"
end
if abs(v(xlarge.xdut.ota_out) - v(xlarge.xdut.vcm)) > 0.1
  echo "Error: the 50 nA channel is not in the working state"
end

* A step of up to 200 us gives the peaks of a 100 us step to four digits at tt and fs_hot.
tran 20u 60m 0 200u
wrdata pulse.data v(out_small) v(out_large)
meas tran base_small avg v(out_small) from=8m to=10m
meas tran base_large avg v(out_large) from=8m to=10m
meas tran top_small max v(out_small) from=10m to=60m
meas tran top_large max v(out_large) from=10m to=60m
let zpk_2n_mohm = (top_small - base_small)/2n/1e6
let zpk_50n_mohm = (top_large - base_large)/50n/1e6
print zpk_2n_mohm zpk_50n_mohm

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
