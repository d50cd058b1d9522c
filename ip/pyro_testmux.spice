.subckt pyro_testmux vdd vss test sens tin ain nbias

* MODE PULL-DOWN
Xpulldown test nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ 2.5 nA holds an open pin low

* MODE INVERTERS
Xinv1_n normal test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv1_p normal test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv2_n testing normal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv2_p testing normal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SENSOR GATE
Xsens_n sens normal ain vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ 1 um long to cut off leakage
Xsens_p sens testing ain vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SENSOR PARK
* In test mode the pad is tied to vss, so a sensor current of either sign flows to vss here instead of
* charging the film past a rail and opening the sensor gate from its source side. On the return, I_B
* recharges the film to ain's level in about 0.5 ms, and the output dips by about 0.1 V for a few ms.
Xsens_park sens testing vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ 50 nA within about 1 mV of vss, 2 pA off

* TEST GATE
Xtin_n tin testing ain vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtin_p tin normal ain vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PARKED TEST PIN
* In normal mode tin is tied to vss, so a tester left connected cannot inject into the array.
Xtin_park tin normal vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* INPUT FLOOR CLAMP
* It conducts only when ain falls toward vss in a negative overload, and carries the excess over I_B
* within about 25 mV of vss.
Xclamp vdd nbias ain vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58    $ 4 squares at nbias, 40 nA at ain = 0 V
.ends
