# Cancel mirror

pyro_cancel is drawn as one row of four 4/16 pfet_01v8 fingers in a vdd well, with the three 2 pF hold plates above the row. `make layout` writes build/gds/pyro_cancel.gds with layout/pyro_cancel.py, which places the fingers and plates and draws the straight straps between them with gdstk. Every device of ip/pyro_cancel.spice is a device of its own in the layout, so LVS matches device for device, and the two dummies are shorted to vdd and dropped by LVS.

## Placement

| position | device | drain | gate | source |
|---|---|---|---|---|
| 1 | dummy | vdd | vdd | vdd |
| 2 | Xdiode | rout | rout | vdd (shared) |
| 3 | Xoutput | sum | rout | vdd (shared) |
| 4 | dummy | vdd | vdd | vdd |

The diode and the output share one source strip, so both channels carry current in the same direction and see the same gradient along the row, and a dummy at each end gives the pair's outer edges the same neighbourhood. With one finger a device, as the schematic has it, the pair cannot be split about a common centroid. An `A B B A` arrangement would need each device written as two 2/16 fingers.

The hold plates stand side by side above the row, with nothing below met3 under capm (capm.10). Their bottom plate is one met3 sheet on vdd, carried left over the vdd trunk. The first two top plates are joined by one met4 strap 3.84 um wide in the gap between them, which runs down to a met3 island on the rout trunk 1.4 um below capm, because Magic keeps other met3 1.34 um from a plate. A strap of the same width bridges the second gap to the third plate. The rout trunk lies under the first gap and over the pair's shared source. The third plate was added with the drawn OTA, buffer and test mux extracted, when the supply step rose to 1.69 mV at ss_hot (doc/failures.md).

vdd, rout and sum run on met2 and are labelled at the bottom edge, in the top cell.

| figure | value |
|---|---|
| cell | 98.2 um x 41.2 um |
| area (pyro_cancel.area_um2) | 4046 um2 |

## Wiring

From the extraction of `signoff run signoff/cancel.toml` (`build/venv/bin/python tools/net_capacitance.py build/signoff/cancel/netlists/pyro_cancel.spice vdd rout sum`):

| net | vdd | rout | sum |
|---|---|---|---|
| fF | 371.9 | 280.7 | 1.1 |

Almost all of rout's 281 fF is the met4 straps over the vdd sheet, which adds to the hold plates. sum carries 1.1 fF, a small part of the 0.3 pF that the sum node may take. The cell has no substrate tap, so its well capacitance (87 fF) goes to the substrate of the level above.

## Mirror ratio

The cancel bench draws the replica's 1.6 nA out of rout, holds sum at vcm through a 0 V source, and reads the output's current against 1.6 nA. vcm comes from a PMOS diode at 5 nA, as the bias block makes it, one VSG (about 0.68 V at tt) above vss. The run fails unless the output has 120 mV of VSD and the diode's VSG is between 0.1 V and 1.2 V.

| corner | samples | mean | sigma | least | greatest | limit |
|---|---|---|---|---|---|---|
| tt | 30 | 0.48 % | 1.51 % | -3.03 % | 3.58 % | -10 % to 10 % |
| ss_cold | 30 | 0.24 % | 1.58 % | -3.43 % | 3.49 % | -10 % to 10 % |
| ff_hot | 30 | 0.72 % | 1.48 % | -2.71 % | 3.74 % | -10 % to 10 % |

These come from `signoff run signoff/cancel.toml`, which ended SIGNOFF PASS. The spread of about 1.5 % lies well inside the 3.4 % of sigma that the offset budget gives the mirror.

![Cancel mirror](img/cancel_layout.png)

The picture is drawn by `make layout-view`.
