.subckt pyro_ota vdd vss inp inn out pbias

* TAIL
* Every current is a copy of the 2/4 pbias unit (20 nA), repeated rather than widened, because the kit's
* narrow-width and bin shifts move a widened copy by up to a factor of two.
Xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.58 ps=2.29 pd=4.58    $ one unit, 20 nA

* INPUT PAIR
* The pair sits in its own well on tail, so VSG stays low enough for tail headroom at ss_cold.
* Each side is two 10/8 halves, the same 20/8 in all, so that the four form a common-centroid quad.
Xinp1 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=1.45 ad=2.9 ps=10.29 pd=20.58    $ 4 nA/sq, gm/ID 21, 160 um2 a side for 0.86 mV sigma each
Xinp2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=1.45 ad=2.9 ps=10.29 pd=20.58    $ second half
Xinn1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=1.45 ad=1.45 ps=10.29 pd=10.29    $ same as Xinp1
Xinn2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=1.45 ad=1.45 ps=10.29 pd=10.29    $ second half

* LOAD MIRROR
Xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.29 ad=0.58 ps=2.29 pd=4.58    $ 80 nA/sq, gm/ID 23, offset share under the pair's, mirror pole above 5 GBW
Xload stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.29 ad=0.58 ps=2.29 pd=4.58     $ same as Xdiode

* OUTPUT STAGE
Xsink out stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58    $ 20 nA/sq, gm/ID 24.5, short L keeps stage1 near 0.13 pF
Xsource1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.29 ps=2.29 pd=2.29    $ two units, 40 nA, gm2 about 4.7 gm1
Xsource2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.29 ps=2.29 pd=2.29    $ second unit

* MILLER COMPENSATION
* gm2 stays under 5 gm1 within the current budget, so about 2 MOhm in series with the Miller capacitor
* moves its zero into the left half plane. The capacitor bottom plate is on out to keep its parasitic off stage1.
Xzero1 stage1 zero1 vss sky130_fd_pr__res_high_po_0p35 l=250    $ eight segments of 250 kOhm
Xzero2 zero1 zero2 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero3 zero2 zero3 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero4 zero3 zero4 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero5 zero4 zero5 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero6 zero5 zero6 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero7 zero6 zero7 vss sky130_fd_pr__res_high_po_0p35 l=250
Xzero8 zero7 zero vss sky130_fd_pr__res_high_po_0p35 l=250
Xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=24 l=24    $ 1.17 pF, GBW near 26 kHz with gm1 of 210 nS

* OUTPUT FLOOR CLAMP
* The clamp gate sits at VSG(lvt) + VGS(n). Each clamp device copies Xcdiode, so the clamp starts to
* source once out falls to about VSG(lvt), which tracks the chain's floor over the corners.
Xfeed1 feed1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.29 ps=2.29 pd=2.29       $ four units in series, 6.5 nA
Xfeed2 feed2 pbias feed1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.29 ps=2.29 pd=2.29     $ unit
Xfeed3 feed3 pbias feed2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.29 ps=2.29 pd=2.29     $ unit
Xfeed4 cgate pbias feed3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.29 ad=0.58 ps=2.29 pd=4.58     $ unit
Xcdiode cgate cgate cref vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ 26 nA/sq, gm/ID 24
Xcref vss vss cref cref sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ geometry of the chain's floor diode, 3.3 nA/sq
Xclamp1 vdd cgate out vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.29 ad=0.58 ps=2.29 pd=4.58        $ three copies of Xcdiode, 30 nA about 40 mV above VSG(lvt) at 2 nA
Xclamp2 vdd cgate out vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.29 ad=0.29 ps=2.29 pd=2.29        $ copy
Xclamp3 vdd cgate out vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.29 ps=4.58 pd=2.29        $ copy
.ends
