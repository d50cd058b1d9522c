.subckt pyro_cf top bottom
* Four plates, because the kit's KLayout deck flags a capm plate wider than 40 um both ways (capm.6).
Xcf1 top bottom sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2    $ 1.5 pF at 2.00 fF/um2 with its edge
Xcf2 top bottom sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
Xcf3 top bottom sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
Xcf4 top bottom sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends
