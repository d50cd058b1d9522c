.subckt pyro_bias vdd vss iref vcm vcas pbias nbias iba ibr
* Mirrors are built from units of W = 2 um per finger and L = 4 um, stacked in series for area, because a
* single long or narrow device moves the ratio over the corners. A PMOS unit of 2/4 at pbias carries 20 nA
* and an NMOS unit of 2/4 at nbias about 6 nA.

* REFERENCE
* The reference diode is also the nbias line, so the cell sinks copy it with no mirror in between. The
* metal-1 link only keeps the two ports apart in the netlist. Its density of 12.5 nA/sq puts a 2/4 unit
* at nbias where the former separate nbias diode put it.
Xref1 ref1 iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=32 as=18.56 ad=18.56 ps=146.56 pd=146.56
Xref2 iref iref ref1 vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=32 as=18.56 ad=18.56 ps=146.56 pd=146.56
Rnbias iref nbias sky130_fd_pr__res_generic_m1 w=1 l=1

* PBIAS LINE
* Two stacks of four units in the diode and four in the sink give area for matching, and the stacked
* diode at 48 nA sets a single 2/4 copy near 20 nA.
Xpbias_sink1 pbias_sink1 iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=30 as=17.4 ad=17.4 ps=137.4 pd=137.4
Xpbias_sink2 pbias_sink2 iref pbias_sink1 vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=30 as=17.4 ad=17.4 ps=137.4 pd=137.4
Xpbias_sink3 pbias_sink3 iref pbias_sink2 vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=30 as=17.4 ad=17.4 ps=137.4 pd=137.4
Xpbias_sink4 pbias iref pbias_sink3 vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=30 as=17.4 ad=17.4 ps=137.4 pd=137.4
Xpbias_diode_a1 pbias_diode_a1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_a2 pbias_diode_a2 pbias pbias_diode_a1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_a3 pbias_diode_a3 pbias pbias_diode_a2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_a4 pbias pbias pbias_diode_a3 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_b1 pbias_diode_b1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_b2 pbias_diode_b2 pbias pbias_diode_b1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_b3 pbias_diode_b3 pbias pbias_diode_b2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode_b4 pbias pbias pbias_diode_b3 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32

* COMMON-MODE LEVEL
* A pfet_01v8 VSG at low density lands inside the chain's window at every corner.
Xvcm_source vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58               $ about 5 nA
Xvcm_diode vss vss vcm vcm sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28          $ 0.3 nA/sq

* CASCODE BIAS
Xvcas_source vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ about 5 nA
Xvcas_diode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58               $ 40 nA/sq, above the units' VGS

* INPUT BIAS CURRENTS
Xiba iba pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32    $ I_B = 80 nA, four units
Xibr ibr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32

* WIRE LOADS
Cw_pbias pbias vdd 20f    $ estimate
Cw_nbias nbias vss 20f    $ estimate
Cw_vcm vcm vss 10f        $ estimate
Cw_vcas vcas vss 10f      $ estimate
.ends
