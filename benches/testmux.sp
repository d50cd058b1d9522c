Sensor gate leakage in test mode

Vdd vdd 0 {vdd}
Xdut vdd 0 test sens tin ain nbias pyro_testmux

* TEST MODE
Vtest test 0 {vdd}

* ARRAY INPUT AND TEST PIN
* ain is held at 0.6 V, its working level in the channel, and the test pin, which test mode joins to
* ain, at the same level so that the test gate carries nothing.
Vain ain 0 0.6
Vtin tin 0 0.6

* CLAMP BIAS, a 4/4 unit of the bias block's nbias line at its 5 nA
Inbias vdd nbias 5n
Xnbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SENSOR PAD
Vsens sens 0 0

.control
save v(vdd) v(xdut.normal) v(xdut.testing) i(vain)

* The sensor gate's share of ain's current is the change in it between the pad at 0 V and the pad at
* ain's level, where the gate carries nothing. The clamp, the test gate and the junctions on ain stay the same.
dc vsens 0 0.6 0.6
let normal_v = v(xdut.normal)[0]
let testing_v = v(xdut.testing)[0]
print normal_v testing_v
if normal_v > 0.1 or testing_v < v(vdd)[0] - 0.1
  echo "Error: the mode inverters do not hold test mode"
end
let sens_leakage_na = 1e9*abs(i(vain)[0] - i(vain)[1])
print sens_leakage_na

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
