Held samples of a 10 pF sampling load at 1 kS/s against the same channel with the load static
.include fixture.spice

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* CHANNEL
* The 10 pF sampling capacitor takes the place of the fixture's static load. The ac current measures
* the output resistance.
Isens 0 sens dc 0 sin(0 50n 10)
Itin 0 tin 0
Iout 0 out dc 0 ac 1
Xbench vdd sens tin tdrive out fixture cload=0

* SAMPLING LOAD
* The capacitor tracks out for the first 100 us of every millisecond from start on, and is reset to
* vdd/2 from 102 us to 998 us. Every edge takes 1 us, and the 1 us gaps between the edges keep the two
* switches from ever conducting together. Before start the track switch stays closed, so with start
* past the end of the run the capacitor is a static 10 pF load on the same channel.
.param edge=1u start=1
Vtrack_on track_on 0 pulse({vdd} 0 {start + 100u} {edge} {edge} {1m - 100u - 2*edge} 1m)
Vtrack_off track_off 0 pulse(0 {vdd} {start + 100u} {edge} {edge} {1m - 100u - 2*edge} 1m)
Vreset_on reset_on 0 pulse(0 {vdd} {start + 102u} {edge} {edge} {1m - 104u - 2*edge} 1m)
Vreset_off reset_off 0 pulse({vdd} 0 {start + 102u} {edge} {edge} {1m - 104u - 2*edge} 1m)
Xtrack out hold track_on track_off vdd transmission_gate
Xreset mid hold reset_on reset_off vdd transmission_gate
Csample hold 0 10p
Vmid mid_source 0 {vdd/2}
Rmid mid_source mid 100k   $ output resistance of the reset reference

.subckt transmission_gate a b on off vdd
Xn a on b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xp a off b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends

* With the default tolerances the held samples carry about 1 mV of integration noise, as much as the
* error under test, so this deck tightens reltol and trtol. KLU pays back part of the cost.
.options klu reltol=1e-4 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(out) v(hold) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the channel is not in the working state"
end

* OUTPUT RESISTANCE
ac dec 10 5 20
meas ac r_out find vm(out) at=10
let r_out_mohm = r_out/1e6
print r_out_mohm

* STATIC LOAD
tran 20u 130m 0 100u
wrdata static.data v(out)

* HELD SAMPLES
* Every sample starts from the reset level, so sampling from 28 ms gives the analysed period from 30 ms
* the same held levels as sampling from the start (gain errors of 0.380 % and 0.378 % at sf_cold). The held level is
* read 0.5 us after the track switch has opened, and the last 100 samples are analysed.
alterparam start=28m
reset
tran 20u 130m 0 100u
wrdata sampling.data v(hold)

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
