.subckt pyro_prcell vdd vss a b pbias nbias

* PATH DEVICES
* Every device is drawn as separate fingers, and written so here, because the kit's corner
* models give a many-finger device another current per finger than the same fingers drawn apart.
Xpath_a1 a g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ 1 nA/sq, density of diode2
Xpath_a2 a g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath_a3 a g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath_b1 b g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath_b2 b g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xpath_b3 b g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58

* TRANSLINEAR LOOP
* Diode1 and the follower are each two 10/20 devices in series, near 18 nA/sq, so that their VSD stays
* above 4 UT where the lvt threshold is lowest (fs, 70 C). Split into parallel fingers of 3 um they lost
* 11 mV of VSG there to the narrow-width effect. Diode2 stays at the path density and is kept saturated
* by the drain shift.
Xfollower1 follower_mid s y y sky130_fd_pr__pfet_01v8_lvt w=9.6 l=20 as=2.784 ad=2.784 ps=19.78 pd=19.78    $ carries If, about Id, at the density of diode1
Xfollower2 k s follower_mid y sky130_fd_pr__pfet_01v8_lvt w=9.6 l=20 as=2.784 ad=2.784 ps=19.78 pd=19.78
Xcascode1 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ holds k one diode2 drop above g
Xcascode2 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcascode3 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcascode4 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcascode5 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcascode6 vss g k k sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdiode1a diode1_mid m y y sky130_fd_pr__pfet_01v8_lvt w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58    $ 400 um2 at the longest lvt bin
Xdiode1b m m diode1_mid y sky130_fd_pr__pfet_01v8_lvt w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xdiode2a n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ path-to-diode2 ratio sets Ix near 2.07 nA
Xdiode2b n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdiode2c n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdiode2d n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdiode2e n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xdiode2f n g m m sky130_fd_pr__pfet_01v8_lvt w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58

* DRAIN SHIFT OF DIODE2
* The gate g is driven from the drain n through an lvt follower at 50 nA/sq and two lvt diodes at
* 1 nA/sq, so n sits a PTAT step (6 to 8 UT) below m at every corner rather than one VSG below g.
* The sinks on n and g then need no more headroom than the plain diode did.
Xlift1 lift n x x sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ two in series, 50 nA/sq
Xlift2 vss n lift x sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlift_source x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ 4.5 nA
Xdrop1a w w x x sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xdrop1b w w x x sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xdrop2a g g w w sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xdrop2b g g w w sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xgate_sink g nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 2 nA through the two diodes
* The hold capacitor is a MIM plate to vss, bottom plate on vss. Against vdd a supply step moved n
* and g of all eight cells at once, and n sits only 136 to 426 mV above vss, too low to hold a MOS
* capacitor in strong inversion.
Xhold n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5    $ 2 pF, dominant pole of the shift loop

* CURRENTS FROM THE REFERENCE
* Ix follows Id^2/If, so Id and If come from stacks of the units of the bias lines (2/4 at pbias, 4/4 at
* nbias), which hold their ratio over the corners where a single long device does not.
Xsource1a y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ six in series, 9 nA
Xsource1b y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource2a y2 pbias y1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource2b y2 pbias y1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource3a y3 pbias y2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource3b y3 pbias y2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource4a y4 pbias y3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource4b y4 pbias y3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource5a y5 pbias y4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource5b y5 pbias y4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource6a y pbias y5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsource6b y pbias y5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsink1a n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ six in series, Id = 4.5 nA
Xsink1b n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink2a n2 nbias n1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink2b n2 nbias n1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink3a n3 nbias n2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink3b n3 nbias n2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink4a n4 nbias n3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink4b n4 nbias n3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink5a n5 nbias n4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink5b n5 nbias n4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink6a n nbias n5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsink6b n nbias n5 vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
