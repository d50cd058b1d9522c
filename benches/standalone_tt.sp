Pyroelectric readout channel at typical, with ngspice and the PDK alone
* Run from this folder, whose .spiceinit selects the HSPICE compatibility that the kit's models need.
* The attenuator and Cf are their schematics here, and signoff simulates the drawn blocks' extractions instead.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../ip/pyro_testmux.spice
.include ../ip/pyro_atten.spice
.include ../ip/pyro_cancel.spice
.include ../ip/pyro_ota.spice
.include ../ip/pyro_prcell.spice
.include ../ip/pyro_buffer.spice
.include ../ip/pyro_bias.spice
.include ../ip/pyro_cf.spice
.include testmode.sp
