Held samples of a 10 pF sampling load at 1 kS/s against a static channel
.include fixture.spice

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* CHANNELS
* Both channels take the same 50 nA sine. The static channel keeps the fixture's 10 pF and takes the
* ac current of the output resistance measurement, and the sampled channel has no static load.
Isens_static 0 sens_static dc 0 sin(0 50n 10)
Itin_static 0 tin_static 0
Iout_static 0 out_static dc 0 ac 1
Xstatic vdd sens_static tin_static tdrive out_static fixture
Isens_sampled 0 sens_sampled dc 0 sin(0 50n 10)
Itin_sampled 0 tin_sampled 0
Xsampled vdd sens_sampled tin_sampled tdrive out_sampled fixture cload=0

* SAMPLING LOAD
* The capacitor tracks out_sampled for the first 100 us of every millisecond from the start, and is
* reset to vdd/2 from 102 us to 998 us. Every edge takes 1 us, and the 1 us gaps between the edges keep
* the two switches from ever conducting together.
.param edge=1u
Vtrack_on track_on 0 pulse({vdd} 0 100u {edge} {edge} {1m - 100u - 2*edge} 1m)
Vtrack_off track_off 0 pulse(0 {vdd} 100u {edge} {edge} {1m - 100u - 2*edge} 1m)
Vreset_on reset_on 0 pulse(0 {vdd} 102u {edge} {edge} {1m - 104u - 2*edge} 1m)
Vreset_off reset_off 0 pulse({vdd} 0 102u {edge} {edge} {1m - 104u - 2*edge} 1m)
Xtrack out_sampled hold track_on track_off vdd transmission_gate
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
save v(out_static) v(hold) v(xstatic.xdut.ota_out) v(xstatic.xdut.vcm) v(xsampled.xdut.ota_out) v(xsampled.xdut.vcm)
op
if abs(v(xstatic.xdut.ota_out) - v(xstatic.xdut.vcm)) > 0.1
  echo "Error: the static channel is not in the working state"
end
if abs(v(xsampled.xdut.ota_out) - v(xsampled.xdut.vcm)) > 0.1
  echo "Error: the sampled channel is not in the working state"
end

* OUTPUT RESISTANCE
ac dec 10 5 20
meas ac r_out find vm(out_static) at=10
let r_out_mohm = r_out/1e6
print r_out_mohm

* HELD SAMPLES
* The held level is read at 101.5 us, 0.5 us after the track switch has opened, and the last 100
* samples are analysed.
tran 20u 130m 0 100u
wrdata sampling.data v(hold) v(out_static)

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
