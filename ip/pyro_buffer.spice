.subckt pyro_buffer vdd vss in out pbias

* FOLLOWER
* Four equal slices, each a follower and one source unit, so that a replica at the same density and
* output resistance is the slice repeated.
Xfollower1 vss in out out sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58    $ 1 nA/sq keeps VSG low where the swing has least room below vdd (sf_cold); 320 um2 in all for offset
Xfollower2 vss in out out sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58    $ slice
Xfollower3 vss in out out sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58    $ slice
Xfollower4 vss in out out sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58    $ slice

* SOURCE
Xsource1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ four units, 80 nA, for about 0.55 MOhm and a sampled 10 pF that settles within 100 us
Xsource2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ unit
Xsource3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ unit
Xsource4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ unit
.ends
