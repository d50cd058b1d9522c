Sensor pulses of either sign while the channel is in test mode, against a silent sensor
.include fixture.spice

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

Vdd vdd 0 {vdd}

* TEST MODE
* The tester drives test high from 10 ms to 510 ms with 10 us edges and leaves tin open. The return
* comes 495 ms after the pulses start, when they have decayed below 0.5 nA, and the measures below
* use the same times.
Vtest tdrive 0 pwl(0 0 10m 0 10.01m {vdd} 510m {vdd} 510.01m 0)

* SENSOR PULSES
* i(t) = I0 (exp(-t/102.4m) - exp(-t/3.2m)) peaks 11.45 ms after its start at 0.8663 I0.
.param peak=50n shape=0.86632
Ipositive 0 sens_positive dc 0 exp(0 {peak/shape} 15m 3.2m 15m 102.4m)
Inegative 0 sens_negative dc 0 exp(0 {-peak/shape} 15m 3.2m 15m 102.4m)
Isilent 0 sens_silent 0

* CHANNELS
Xpositive vdd sens_positive tin_positive tdrive out_positive fixture
Xnegative vdd sens_negative tin_negative tdrive out_negative fixture
Xsilent vdd sens_silent tin_silent tdrive out_silent fixture

.control
set wr_singlescale
set wr_vecnames
save v(out_positive) v(out_negative) v(out_silent) v(sens_positive) v(sens_negative) v(sens_silent) v(vdd)
+ v(xpositive.xdut.ota_out) v(xpositive.xdut.vcm) v(xnegative.xdut.ota_out) v(xnegative.xdut.vcm)
+ v(xsilent.xdut.ota_out) v(xsilent.xdut.vcm)
op
if abs(v(xpositive.xdut.ota_out) - v(xpositive.xdut.vcm)) > 0.1
  echo "Error: the positive-pulse channel is not in the working state"
end
if abs(v(xnegative.xdut.ota_out) - v(xnegative.xdut.vcm)) > 0.1
  echo "Error: the negative-pulse channel is not in the working state"
end
if abs(v(xsilent.xdut.ota_out) - v(xsilent.xdut.vcm)) > 0.1
  echo "Error: the silent channel is not in the working state"
end
let level_positive = v(out_positive)
let level_negative = v(out_negative)
let level_silent = v(out_silent)
set positive_volts = "$&level_positive"
set negative_volts = "$&level_negative"
set silent_volts = "$&level_silent"

* The step may grow to 500 us between the edges, which halves the run and moves return_mv by under 2 uV at tt.
tran 50u 540m 0 500u
wrdata isolation.data v(out_positive) v(out_negative) v(out_silent) v(sens_positive) v(sens_negative) v(sens_silent)

* OUTPUT SHIFT IN TEST MODE
let shift_positive = abs(v(out_positive) - v(out_silent))
let shift_negative = abs(v(out_negative) - v(out_silent))
meas tran worst_positive max shift_positive from=10m to=510m
meas tran worst_negative max shift_negative from=10m to=510m

* PAD LEVELS
meas tran low_positive min v(sens_positive)
meas tran low_negative min v(sens_negative)
meas tran low_silent min v(sens_silent)
let over_positive = v(sens_positive) - v(vdd)
let over_negative = v(sens_negative) - v(vdd)
let over_silent = v(sens_silent) - v(vdd)
meas tran high_positive max over_positive
meas tran high_negative max over_negative
meas tran high_silent max over_silent

* RETURN TO NORMAL MODE
meas tran late_positive find v(out_positive) at=530m
meas tran late_negative find v(out_negative) at=530m
meas tran late_silent find v(out_silent) at=530m

* FIGURES
let shifts = vector(2)
let shifts[0] = worst_positive
let shifts[1] = worst_negative
let lows = vector(3)
let lows[0] = low_positive
let lows[1] = low_negative
let lows[2] = low_silent
let highs = vector(3)
let highs[0] = high_positive
let highs[1] = high_negative
let highs[2] = high_silent
let returns = vector(3)
let returns[0] = abs(late_positive - $positive_volts)
let returns[1] = abs(late_negative - $negative_volts)
let returns[2] = abs(late_silent - $silent_volts)
let shift_mv = 1000*vecmax(shifts)
let pad_min_v = vecmin(lows)
let pad_over_vdd_v = vecmax(highs)
let return_mv = 1000*vecmax(returns)
print shift_mv pad_min_v pad_over_vdd_v return_mv

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
