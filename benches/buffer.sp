Output buffer resistance at 10 Hz

Vdd vdd 0 {vdd}
Xdut vdd 0 in out pbias pyro_buffer

* INPUT AT THE OTA_OUT LEVEL
* The channel holds ota_out at vcm, which the bias block takes from a PMOS diode at 5 nA, one VSG above vss.
Ivcm vdd vcm 5n
Xvcm_diode 0 0 vcm vcm sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Ein in 0 vcm 0 1

* SOURCE BIAS, a 2/4 unit of the bias block's diode at its 20 nA
Ipbias pbias 0 20n
Xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* LOAD AND PROBE
Cload out 0 10p
Iprobe 0 out dc 0 ac 1

.control
save v(vdd) v(in) v(out) v(pbias)
op

* WORKING STATE
* The source units need 4 UT of VSD at 70 C, and the follower must conduct.
let vsd_source = v(vdd) - v(out)
let vsg_follower = v(out) - v(in)
print vsd_source vsg_follower
if vsd_source < 0.12 or vsg_follower < 0.05
  echo "Error: the buffer is not in the working state"
end

* OUTPUT RESISTANCE
ac dec 10 5 20
meas ac r_out find vm(out) at=10
let r_out_mohm = r_out/1e6
if r_out_mohm <= 0
  echo "Error: no output resistance measured"
end
print r_out_mohm

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
