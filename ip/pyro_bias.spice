.subckt pyro_bias vdd vss iref vcm vcas pbias nbias iba ibr
* Every mirror is built from units of W = 2 um per finger and L = 4 um, repeated in series for area. An NMOS
* unit of 2/4 carries 5 nA and a PMOS unit of 2/4 carries 20 nA, and a series stack copies them without
* the length error of a single long device.

* REFERENCE
Xref1 ref1 iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=40 as=23.2 ad=23.2 ps=183.2 pd=183.2
Xref2 iref iref ref1 vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=40 as=23.2 ad=23.2 ps=183.2 pd=183.2

* PBIAS LINE
Xpbias_sink1 pbias_sink1 iref vss vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 as=11.02 ad=11.02 ps=87.02 pd=87.02
Xpbias_sink2 pbias_sink2 iref pbias_sink1 vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 as=11.02 ad=11.02 ps=87.02 pd=87.02
Xpbias_sink3 pbias_sink3 iref pbias_sink2 vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 as=11.02 ad=11.02 ps=87.02 pd=87.02
Xpbias_sink4 pbias iref pbias_sink3 vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 as=11.02 ad=11.02 ps=87.02 pd=87.02
Xpbias_diode1 pbias_diode1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode2 pbias_diode2 pbias pbias_diode1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode3 pbias_diode3 pbias pbias_diode2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xpbias_diode4 pbias pbias pbias_diode3 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32

* NBIAS LINE
Xnbias_source1 nbias_source1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xnbias_source2 nbias_source2 pbias nbias_source1 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xnbias_source3 nbias_source3 pbias nbias_source2 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xnbias_source4 nbias pbias nbias_source3 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32
Xnbias_diode1 nbias_diode1 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Xnbias_diode2 nbias_diode2 nbias nbias_diode1 vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Xnbias_diode3 nbias_diode3 nbias nbias_diode2 vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Xnbias_diode4 nbias nbias nbias_diode3 vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28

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
