.include ../ip/pyro_channel.spice

.subckt fixture vdd sens tin tdrive out cload=10p reference=100n
Xloads vdd sens tin tdrive test out iref fixture_loads cload={cload} reference={reference}
Xdut vdd 0 iref sens tin test out pyro_channel
.ends

.subckt fixture_loads vdd sens tin tdrive test out iref cload=10p reference=100n

* REFERENCE
* The bench reference draws on the channel's own supply and needs about 0.2 V across it, so it
* ramps up with the supply rather than standing at its current from the first instant.
Bref vdd iref i = {reference}*tanh(max(v(vdd, iref), 0)/0.1)
Rref vdd iref 1G      $ output resistance of the bench reference

* PADS AND LOADS
Csens sens 0 100p     $ PVDF film
Ctin tin 0 2p         $ tester pin pad
Rtest tdrive test 10k $ tester driver
Ctest test 0 2p
Cadc out 0 {cload}    $ ADC sampling capacitor
.ends
