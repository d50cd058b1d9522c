# Pseudo-resistor cell

pyro_prcell is drawn as eight rows of single-finger devices, each row one group or a few groups in their own n-wells, with the 2 pF hold capacitor beside the upper rows. Every device of ip/pyro_prcell.spice is a device of its own in the layout, so LVS matches finger for finger and the extracted cell simulates the same devices as the schematic. `make layout` writes build/gds/pyro_prcell.gds with layout/pyro_prcell.py, which places the fingers from its row tables and draws the straight straps between them with gdstk.

## Placement

Rows from the bottom up:

| row | devices | well (body) |
|---|---|---|
| 1 | gate sink, and the sink stack folded about n (six steps of two 4/4 units) | substrate |
| 2 | diode2, six 4/6 fingers with a dummy at each end | m |
| 3 | path_a and path_b as `a b b a a b` about their shared sources, with a dummy at each end | s |
| 4 | drop1, drop2 and the cascode | x, w and k |
| 5 | lift pair | x |
| 6 and 7 | diode1 and the follower as a cross-coupled quad, every device with its source on the left | y |
| 8 | lift source, and the source stack folded about y (six steps of two 2/4 units) | vdd |

Three path fingers a side cannot share one centroid in a single row, so the order `a b b a a b` leaves the two centroids a third of a pitch apart. Diode2 lies directly below the path devices in the same orientation and at the same finger size, so their ratio sees the same gradient. Diode1a and diode1b lie on one diagonal of the quad and the two follower devices on the other, so both series pairs share one centroid.

The cell has seven n-wells, one for each body node, at least 1.27 um apart where their nets differ. The hold capacitor stands to the right of rows 5 to 7 with nothing under it below met3, because the kit's design rules forbid a well, diffusion, tap, poly, li or met1 edge under capm (capm.10). That rule is in the kit's sky130A.lydrc deck, in its FEOL section, but not in the deck that signoff runs. A run of sky130A.lydrc on the cell with FEOL switched on, outside CI, printed no capm item and six licon.12 items, one on each diffusion of the drop diodes and the quad. licon.12 limits a source or drain strip without contacts to 5.7 um, and the deck flags every diffusion under a gate 5.7 um wide or more, which these are. Their strips carry contacts every 0.5 um, so we read the six as the deck's coarse test rather than missing contacts. They were not checked further.

vdd, vss, pbias and nbias run as straight lines over the whole height, and a (bottom edge) and b (top edge) share one column, so cells of the chain join by abutment. vss, nbias, a and b run on met2. pbias runs on met3 over a vdd met2 rail 0.8 um wide, and only a short met2 island at x = 3.0 um takes it down to the source row's bus. A supply step moves pbias with vdd, so the rail should face vdd rather than nbias and the loop nodes. Its coupling to nbias fell from 4.1 fF to 0.58 fF (doc/failures.md, "Supply step of 3 mV with the cells extracted"). The vdd well of the source row reaches over that bus. Every port is labelled on met2 in the top cell, except pbias, which is labelled on met3.

| figure | value |
|---|---|
| cell | 75.4 um x 69.0 um |
| area (pyro_prcell.area_um2) | 5200 um2 |
| chain of eight cells | 0.042 mm2 |

## Wiring

From the extraction of the clean-clone CI run of commit bcb1338 (`build/venv/bin/python tools/net_capacitance.py build/signoff/prcell/netlists/pyro_prcell.spice a b s g y m n k x w pbias nbias`):

| net | a | b | s | g | y | m | n | k | x | w | pbias | nbias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 8.0 | 10.8 | 74.7 | 64.9 | 157.9 | 74.4 | 118.4 | 41.6 | 65.7 | 39.8 | 39.6 | 38.5 |

The chain nodes a and b carry the least. Most of the capacitance on s, y and m is their own well's junction to the substrate, which a separate well for each body node brings with it. pyro_prcell.wiring_fF is 683 fF in all.

## Resistance

The prcell bench biases one cell from the bias block, with the bench's 100 nA reference, holds a and b at a buffered copy of vcm and takes R = Re(V/I) at 1 Hz. It fails the run unless g is above 4 UT, diode1, diode2, the follower, the cascode and the current sources are saturated, and the drop diodes conduct. The drop diodes only shift the level, so they are not held to 4 UT.

| corner | R | limit |
|---|---|---|
| tt | 24.66 MOhm | 15.6 to 40.6 MOhm |
| ss_cold | 22.88 MOhm | 15.6 to 40.6 MOhm |
| ff_hot | 26.86 MOhm | 15.6 to 40.6 MOhm |

These come from `signoff run signoff/prcell.toml` in the same CI run. The least keeps 47 % of margin to 15.6 MOhm.

![Pseudo-resistor cell](img/prcell_layout.png)

The picture is drawn by `make layout-view`.
