# Feedback capacitor

pyro_cf is Cf, four 1.5 pF MIM plates (sky130_fd_pr__cap_mim_m3_1, 27.2 um square) in a 2 x 2 array. The top plates are sum and the bottom plates ota_out, so the bottom plate's parasitic to the substrate loads the driven node. `make layout` writes build/gds/pyro_cf.gds with layout/pyro_cf.py.

## Drawing

The plates sit 0.84 um apart (capm.2a) on one met3 sheet, which encloses every plate by 0.14 um and is the bottom port. A single met4 strap runs up the gap between the two columns and reaches 1.5 um over the inner edge of each plate, where three columns of via3 contact it. This strap is all of the sum wiring in the cell. The strap stays off the rest of each plate, because Magic counts met4 over met3 as wiring capacitance even where capm screens it, and a plate fully covered in met4 (as the kit's PCell draws it) extracts about 0.25 pF more from sum to ota_out. The labels top (met4) and bottom (met3) are in the top cell, and the bottom label lies off every plate.

| figure | value |
|---|---|
| array with its bottom plate | 55.52 um x 55.52 um |
| area (pyro_cf.area_um2 of `signoff run signoff/cf.toml`) | 3082 um2 |
| plate pitch | 28.04 um |
| via3 on each top plate | 201 |

`signoff run signoff/cf.toml` passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS matches 4 devices of w = l = 27.2 and 2 ports.

## Parasitics

The extracted netlist holds 74.5 fF of wiring (pyro_cf.wiring_fF):

| element | capacitance |
|---|---|
| top to bottom, beside the four devices | 25.3 fF |
| top to substrate | 1.9 fF |
| bottom to substrate | 47.2 fF |

Counting every coupling (`build/venv/bin/python tools/net_capacitance.py build/signoff/cf/netlists/pyro_cf.spice top bottom`), top carries 27.3 fF and bottom 72.6 fF. The sum node's share is well inside its 0.3 pF budget, and most of it is in parallel with Cf. The schematic's former estimate of 120 fF from ota_out to the substrate is replaced by the extracted 47 fF.

## Capacitance

The cf bench holds both plates at 0.45 vdd, near where sum and ota_out rest, drives top with an AC source and takes C = Im(I)/(2 pi f V) at 10 Hz from the current in the bottom plate's source, so the substrate parasitics are left out. It fails the run if the admittance is missing, is not between 0.1 pF and 100 pF, or has a real part over 1 % of its imaginary part.

| corner | C at 10 Hz | limit |
|---|---|---|
| tt | 6.010 pF | 5.1 to 6.9 pF |
| ss_cold (cap high) | 6.744 pF | 5.1 to 6.9 pF |
| ff_hot (cap low) | 5.314 pF | 5.1 to 6.9 pF |

## Planted fault

tests/faults/cf_plate_length.patch gives the fourth plate a length of 272 um in the schematic and the layout script alike, so LVS still matches and the extracted Cf is 19.3 pF at tt. In the faults check of the clean-clone CI run of commit c06071f the channel's model bench then found its upper 3 dB edge at 42.4 to 46.4 Hz over the six corners, under the 50 Hz of model_band_edge. The fault is now judged by passband_flatness, whose ac bench costs a fifth of the model bench. With every leaf extracted, the fault's departure over 2 Hz to 50 Hz is 3.36 dB to 3.82 dB over the six corners against 3 dB (`signoff sim signoff/pyro.toml ac --corner tt,ss_cold,ff_hot,fs_hot,ss_hot,sf_cold --samples 0` on a copy with the patch applied).

![Feedback capacitor](img/cf_layout.png)

The picture is drawn by `make layout-view`.
