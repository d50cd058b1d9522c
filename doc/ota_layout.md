# OTA

pyro_ota is drawn as one row of single-finger devices over a band of eight poly resistor strips, with the Miller capacitor at the left end of both. Every device of ip/pyro_ota.spice is a device of its own in the layout, so LVS matches device for device and the extracted OTA simulates the devices of the schematic. `make layout` writes build/gds/pyro_ota.gds with layout/pyro_ota.py, which places the fingers from its group table and draws the straight straps between them with gdstk.

## Placement

Groups of the row, from the left:

| group | devices | well (body) |
|---|---|---|
| sources | tail, source1, source2 and the feed stack, seven 2/4 units on pbias in one island | vdd |
| pair | inp1, inn1, inn2, inp2 (10/8 lvt) with a dummy at each end | tail |
| cref | cref (8/4 lvt) | cref |
| mirror | diode and load (2/16) in one island about their shared vss strip | substrate |
| sink | sink (8/4) | substrate |
| clamp | clamp1 to clamp3 in one island, and cdiode (2/8) | substrate |

The input pair is an ABBA quad about its two tail strips, so inp1 and inp2 share one centroid with inn1 and inn2, and each half has its source on the inner side. The dummies are separate islands whose gate, source and drain are all on the tail well, so LVS drops them. The two mirror devices lie side by side at the same size and orientation.

The zero resistor is eight sky130_fd_pr__res_high_po_0p35 strips, 250 um long and 1 um apart, in one rpm, psdm and npc area. The strips are joined in li at alternate ends, and both stage1 (top strip) and zero (bottom strip) leave at the left end. Magic reads a strip's body between its two contact heads and adds back the 0.08 um by which the 66/13 marker enters each head, so the marker is drawn exactly 250 um long and the extracted l is 250. Magic puts the strips' body terminal on the substrate, which is vss. The heads carry the kit's 0.19 x 2.0 um poly resistor contacts.

The Miller capacitor is one 24 x 24 um plate with nothing drawn under it below met3 (capm.10). Its met3 bottom plate runs on to the out trunk, where a via2 lands 1.4 um clear of capm. The top plate is reached by a 3.2 um met4 strap that overlaps its right edge by 1.5 um and carries the via3 cuts, out to a met3 island on the zero trunk. A met4 sheet over the whole plate added 50 fF from zero to out in Magic's extraction, which counts met4 over met3 even where capm screens it.

Buses run on met1 below and above the row, one net a level or several nets on separate spans, and trunks on met2 join the levels. Every port is labelled on met2 at the top edge.

| port | x (um) |
|---|---|
| out | 25.6 |
| vdd | 31.2 |
| pbias | 32.2 |
| inp | 76.29 |
| inn | 82.58 |
| vss | 121.08 |

| figure | value |
|---|---|
| cell | 282.3 um x 24.95 um |
| area (pyro_ota.area_um2) | 7042 um2 |

The strips set the cell's length. The row itself takes 165 um, so about 90 um over the right end of the band is empty.

## Wiring

From the extraction of `signoff run signoff/ota.toml` (`build/venv/bin/python tools/net_capacitance.py build/signoff/ota/netlists/pyro_ota.spice vdd vss inp inn out pbias tail stage1 mirror cgate zero cref`):

| net | inp | inn | out | pbias | tail | stage1 | mirror | cgate | zero | cref |
|---|---|---|---|---|---|---|---|---|---|---|
| fF | 9.0 | 8.7 | 43.3 | 14.8 | 101.0 | 28.8 | 20.3 | 30.1 | 3.3 | 24.4 |

inn is the channel's sum node, and it adds 8.7 fF to it. Most of tail is its well's junction to the substrate. stage1 carries 28.8 fF against the schematic's former 5 fF estimate. pyro_ota.wiring_fF is 268 fF in all.

## Phase margin

The ota bench closes the OTA at unity feedback through a Middlebrook probe (a 0 V and a 0 A source from out to inn) and reads the margin with `benches/measure.py margin`. inp sits at vcm from the bias block, fed from the bench's 100 nA reference, and pbias comes from a 2/4 diode at 20 nA. out carries the buffer with 10 pF on its output and pyro_cf. At unity feedback Cf's top plate, sum, is held only by its own 0.15 pF and by the chain's 200 MOhm back to out, as in the channel. The run fails unless out is within 100 mV of vcm and the tail source has 4 UT across it.

| corner | vcm | phase margin | crossing | limit |
|---|---|---|---|---|
| tt | 0.700 V | 70.8 deg | 27.1 kHz | at least 45 deg |
| ss_cold | 0.771 V | 77.7 deg | 25.6 kHz | at least 45 deg |
| ff_hot | 0.598 V | 61.9 deg | 28.0 kHz | at least 45 deg |

These come from `signoff run signoff/ota.toml` in the clean-clone CI run of 35b277e, which passes. The crossings are from the same bench before the bias block's plates went to eight. The channel's stability bench reads 61.5 to 77.7 degrees at unity feedback over the six corners. A bench that held sum at an AC ground put all 6 pF of Cf on out and read 30.1 degrees at ff_hot (doc/failures.md). No such load is on ota_out in the channel, but an integrator who loads ota_out directly should know it.

## Channel with the OTA extracted

With the layout key in signoff/pyro.toml, every channel bench simulates this extraction. At tt, against the same commands with the OTA's schematic and its wire estimates:

| figure | schematic | extracted |
|---|---|---|
| ac.z10_mohm | 3.8979 | 3.8935 |
| ac.flat_db | 0.5386 | 0.5385 |
| rejection.rejection_10hz_db | 55.65 | 55.42 |
| rejection.rejection_1khz_db | 38.42 | 38.45 |
| rejection.step_shift_mv | 1.357 | 1.448 |
| stability.pm_unity_deg | 70.59 | 69.51 |
| stability.pm_loop_deg | 73.98 | 72.93 |

The commands were `signoff sim signoff/pyro.toml ac --corner tt --samples 0 -j 2`, and the same with `rejection` and `stability` at `-j 1`.

![OTA](img/ota_layout.png)

The picture is drawn by `make layout-view`.
