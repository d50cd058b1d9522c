Cancel mirror ratio at the replica's current

Vdd vdd 0 {vdd}
Xdut vdd rout sum pyro_cancel

* REPLICA CURRENT
* The attenuator's replica leg draws 1.6 nA out of the diode, through a cascode of high output resistance.
Irout rout 0 1.6n

* SUM HELD AT VCM
* The OTA holds sum at vcm, which the bias block takes from a PMOS diode at 5 nA, one VSG above vss.
Ivcm vdd vcm 5n
Xvcm_diode 0 0 vcm vcm sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Esum held 0 vcm 0 1
Vsum held sum 0

.control
save v(vdd) v(rout) v(sum) i(vsum)
op

* WORKING STATE
* The output needs 4 UT of VSD at 70 C to copy the diode's current.
let vsd_output = v(vdd) - v(sum)
let vsg_diode = v(vdd) - v(rout)
print vsd_output vsg_diode
if vsd_output < 0.12 or vsg_diode < 0.1 or vsg_diode > 1.2
  echo "Error: the mirror is not in the working state"
end

* RATIO
let out_na = -1e9*i(vsum)
let error_pct = 100*(out_na/1.6 - 1)
print out_na error_pct

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
