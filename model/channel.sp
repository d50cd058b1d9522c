The whole channel's .ac and .noise, held against the behavioural model

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* CHANNEL
Isens 0 sens dc 0 ac 1
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xbench.xdut.ota_out) v(xbench.xdut.vcm)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the channel is not in the working state"
end
let level_vcm = v(xbench.xdut.vcm)
let level_out = v(out)
let level_ota_out = v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)
wrdata level.data level_vcm level_out level_ota_out

* TRANSIMPEDANCE
ac dec 10 1 100k
wrdata channel.data v(out)

* NOISE
* The save list above would leave .noise nothing to write, so it is dropped first.
delete all
noise v(out) Isens dec 10 1 1k
setplot noise1
wrdata noise_channel.data inoise_spectrum

noise v(out) Isens dec 40 2 50
let channel_rms_pa = 1e12*inoise_total
print channel_rms_pa
.endc
