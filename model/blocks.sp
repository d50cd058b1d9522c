Blocks that give the behavioural model its parameters, and the channel beside them

Vdd vdd 0 {vdd}
Vtest tdrive 0 0

* FEEDBACK NETWORK AND FRONT END
* The OTA is left out, sum is held at vcm and ota_out is driven about vcm, both by noiseless
* followers of the block's own vcm. The current into the holding source is the chain's and Cf's
* current against ota_out, plus the attenuated sensor current. The drive and then the sensor current
* are swept as slow triangles, because a DC sweep of the chain falls back on gmin stepping at every
* point. The mean of the rising and falling halves removes the capacitive current.
Isens_rig 0 sens_feed dc 0 ac 0 pwl(0 0 1 0 1.25 60n 1.75 -60n 2 0)
Vsens_rig sens_feed sens_rig 0
Itin_rig 0 tin_rig 0
Xloads_rig vdd sens_rig tin_rig tdrive test_rig out_rig iref_rig fixture_loads
Xbody_rig vdd 0 iref_rig sens_rig tin_rig test_rig out_rig vcm_rig sum_rig ota_out_rig pbias_rig pyro_channel_body
Esum sum_base 0 vcm_rig 0 1
Vsum sum_rig sum_base 0
Edrive drive_base 0 vcm_rig 0 1
Vdrive ota_out_rig drive_base dc 0 ac 1 pwl(0 0 0.25 0.25 0.75 -0.25 1 0)
Hsum sum_current 0 Vsum 1    $ 1 V per A, for .noise

* OTA OPEN LOOP
* The loop is closed for DC through 1 GH and opened above a few mHz by 1 F to the test source,
* with every channel load on ota_out in place.
Isens_ota 0 sens_ota 0
Itin_ota 0 tin_ota 0
Xloads_ota vdd sens_ota tin_ota tdrive test_ota out_ota iref_ota fixture_loads
Xbody_ota vdd 0 iref_ota sens_ota tin_ota test_ota out_ota vcm_ota sum_ota ota_out_ota pbias_ota pyro_channel_body
Xota_ota vdd 0 vcm_ota inn_ota ota_out_ota pbias_ota pyro_ota
Lloop ota_out_ota inn_ota 1G
Cloop inn_ota ota_test 1
Eota ota_base 0 vcm_ota 0 1
Vota ota_test ota_base dc 0 ac 1

* CHANNEL
Isens 0 sens dc 0 ac 1
Itin 0 tin 0
Xbench vdd sens tin tdrive out fixture

.control
set wr_singlescale
set wr_vecnames
save i(vsum) i(vsens_rig) v(out_rig) v(vcm_rig) v(ota_out_rig) v(sum_current) v(ota_out_ota) v(inn_ota) v(vcm_ota) v(out)
+ v(xbench.xdut.ota_out) v(xbench.xdut.vcm)
op
if abs(v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)) > 0.1
  echo "Error: the channel is not in the working state"
end
if abs(v(ota_out_ota) - v(vcm_ota)) > 0.1
  echo "Error: the OTA rig is not in the working state"
end
let level_vcm = v(vcm_rig)
let level_out = v(out)
let level_ota_out = v(xbench.xdut.ota_out) - v(xbench.xdut.vcm)
wrdata level.data level_vcm level_out level_ota_out

* CHAIN, BUFFER AND ATTENUATOR
tran 1m 2 0 2m
wrdata ramp.data i(vsum) i(vsens_rig) v(ota_out_rig) v(vcm_rig) v(out_rig)

* SMALL SIGNAL
ac dec 10 1 100k
wrdata feedback.data i(vsum)
wrdata ota.data v(ota_out_ota) v(inn_ota)
wrdata channel.data v(out)

* NOISE
* The save list above would leave .noise nothing to write, so it is dropped first.
delete all

* The front end and the chain, referred to the sensor through the attenuator's own gain
noise v(sum_current) Isens_rig dec 10 1 1k
setplot noise1
wrdata noise_front.data inoise_spectrum

noise v(ota_out_ota) Vota dec 10 1 1k
setplot noise3
wrdata noise_ota.data inoise_spectrum

noise v(out) Isens dec 10 1 1k
setplot noise5
wrdata noise_channel.data inoise_spectrum

noise v(out) Isens dec 40 2 50
let channel_rms_pa = 1e12*inoise_total
print channel_rms_pa
.endc
