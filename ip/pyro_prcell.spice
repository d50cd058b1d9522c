.subckt pyro_prcell vdd vss a b pbias nbias

* PATH DEVICES
Xpath_a a g s s sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=6 as=3.48 ad=3.48 ps=27.48 pd=27.48    $ 1 nA/sq, density of diode2
Xpath_b b g s s sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=6 as=3.48 ad=3.48 ps=27.48 pd=27.48

* TRANSLINEAR LOOP
* Diode1 and the follower run near 14 nA/sq, so that their VSD stays above 4 UT where the lvt
* threshold is lowest (fs, 70 C). Diode2 stays at the path density and is kept saturated by the drain shift.
Xfollower k s y y sky130_fd_pr__pfet_01v8_lvt w=6.25 l=20 as=1.81 ad=1.81 ps=13.08 pd=13.08    $ carries If, about Id, at the density of diode1
Xcascode vss g k k sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=12 as=6.96 ad=6.96 ps=54.96 pd=54.96  $ holds k one diode2 drop above g
Xdiode1 m m y y sky130_fd_pr__pfet_01v8_lvt w=6.5 l=20 as=1.89 ad=1.89 ps=13.58 pd=13.58       $ 130 um2 at the longest lvt bin
Xdiode2 n g m m sky130_fd_pr__pfet_01v8_lvt w=24 l=6 nf=12 as=6.96 ad=6.96 ps=54.96 pd=54.96    $ path-to-diode2 ratio sets Ix near 2.07 nA

* DRAIN SHIFT OF DIODE2
* The gate g is driven from the drain n through an lvt follower at 50 nA/sq and two lvt diodes at
* 1 nA/sq, so n sits a PTAT step (6 to 8 UT) below m at every corner rather than one VSG below g.
* The sinks on n and g then need no more headroom than the plain diode did.
Xlift1 lift n x x sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ two in series, 50 nA/sq
Xlift2 vss n lift x sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlift_source x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ 4.5 nA
Xdrop1 w w x x sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=10 as=5.8 ad=5.8 ps=45.8 pd=45.8
Xdrop2 g g w w sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=10 as=5.8 ad=5.8 ps=45.8 pd=45.8
Xgate_sink g nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2 nA through the two diodes
* The hold capacitor is a MIM plate to vss, bottom plate on vss. Against vdd a supply step moved n
* and g of all eight cells at once, and n sits only 136 to 426 mV above vss, too low to hold a MOS
* capacitor in strong inversion.
Xhold n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5    $ 2 pF, dominant pole of the shift loop

* CURRENTS FROM THE REFERENCE
* Ix follows Id^2/If, so Id and If come from stacks of the 2/4 units of the bias lines, which hold
* their ratio over the corners where a single long device does not.
Xsource1 y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16    $ six in series, 9 nA
Xsource2 y2 pbias y1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xsource3 y3 pbias y2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xsource4 y4 pbias y3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xsource5 y5 pbias y4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xsource6 y pbias y5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xsink1 n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32     $ six in series, Id = 4.5 nA
Xsink2 n2 nbias n1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xsink3 n3 nbias n2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xsink4 n4 nbias n3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xsink5 n5 nbias n4 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xsink6 n nbias n5 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32

* WIRE LOADS
Cw_s s vss 3f    $ estimate
Cw_g g vss 3f    $ estimate
Cw_y y vss 3f    $ estimate
Cw_n n vss 3f    $ estimate
.ends
