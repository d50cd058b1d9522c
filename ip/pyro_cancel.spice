.subckt pyro_cancel vdd rout sum

* 1:1 MIRROR
* pfet_01v8 rather than lvt because it matches at 5.9 mV um against 10.9.
Xdiode rout rout vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58     $ 64 um2, 2.1 % sigma at 1.5 nA
Xoutput sum rout vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GATE DECOUPLING
* The diode's 44 nS at 1.6 nA could not carry rout's 52 fF of array wiring to the substrate through a
* supply step, so the output's current fell while rout caught up with vdd and the deficit landed on Cf.
* Three 2 pF plates from rout to vdd, bottom plate on vdd, hold the mirror's VSG through the step.
Xhold1 rout vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5    $ 2 pF
Xhold2 rout vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xhold3 rout vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
