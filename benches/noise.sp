Input-referred noise over 2 Hz to 50 Hz
.include fixture.spice

Vdd vdd 0 {vdd}
Vtest tdrive 0 0
Isens 0 sens dc 0 ac 1
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the operating point is not the working state"
end

* The summary integrates over the analysed range only, which is the band of the row.
noise v(out) Isens dec 40 2 50 1000
setplot noise2
let in_rms_pa = 1e12*inoise_total
let out_rms_uv = 1e6*onoise_total
print in_rms_pa out_rms_uv

* COST OF THE RUN
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
