Attenuator cancellation residual at zero sensor current

Vdd vdd 0 {vdd}
Xdut 0 ain aout rin rout vcas pyro_atten

* BIAS CURRENTS
* The bias block's PMOS sources, as 80 nA each with 500 MOhm of output resistance.
Iba vdd feed_ain 80n
Rba vdd feed_ain 500meg
Vain feed_ain ain 0
Ibr vdd feed_rin 80n
Rbr vdd feed_rin 500meg
Vrin feed_rin rin 0

* CASCODE BIAS, the bias block's diode at its 5 nA
Ivcas vdd vcas 5n
Xvcas_diode vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MAIN OUTPUT HELD AT THE SUM LEVEL
* The OTA holds sum at vcm, which the bias block takes from a PMOS diode at 5 nA.
Ivcm vdd vcm 5n
Xvcm_diode 0 0 vcm vcm sky130_fd_pr__pfet_01v8 w=32 l=2 nf=16 as=9.28 ad=9.28 ps=73.28 pd=73.28
Esum sum 0 vcm 0 1
Vaout sum aout 0

* REPLICA OUTPUT INTO THE CANCEL MIRROR'S DIODE
Vrout cancel rout 0
Xcancel_diode cancel cancel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
save i(vain) i(vrin) i(vaout) i(vrout)
op

* Each leg must copy its input at 50:1 before the difference means anything.
let main_na = 1e9*i(vaout)
let replica_na = 1e9*i(vrout)
let main_ratio = i(vain)/i(vaout)
let replica_ratio = i(vrin)/i(vrout)
if main_ratio < 45 or main_ratio > 55 or replica_ratio < 45 or replica_ratio > 55
  echo "Error: a leg of the attenuator does not copy its input at 50:1"
end

let difference_na = 50*(main_na - replica_na)
let residual_na = abs(difference_na)
print main_na replica_na main_ratio replica_ratio difference_na residual_na

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
