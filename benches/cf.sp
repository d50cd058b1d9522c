Feedback capacitor from top to bottom at 10 Hz

* Both plates rest at 0.45 vdd, about 0.8 V, where sum and ota_out sit in the channel.
Xdut top bottom pyro_cf
Vtop top 0 dc {0.45*vdd} ac 1
Vbottom bottom 0 dc {0.45*vdd}

.control
save v(top) v(bottom) i(vbottom)
ac lin 1 10 10

* The bottom source carries only the current through the plates, so the substrate parasitics stay out.
let admittance = i(vbottom)/(v(top) - v(bottom))
let c_pf = 1e12*imag(admittance)/(2*pi*real(frequency))
let loss = abs(real(admittance)/imag(admittance))
if not (c_pf gt 0.1 and c_pf lt 100 and loss lt 0.01)
  echo "Error: the top-to-bottom admittance is not that of a capacitor"
end
print c_pf

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
