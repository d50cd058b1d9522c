# Output buffer

pyro_buffer is drawn as two groups of single-finger devices. The four lvt followers (40/2) stand in their own n-well on out, sharing their drains on vss and their sources on out, and the four 2/4 source units stand above them in a vdd well. `make layout` writes build/gds/pyro_buffer.gds with layout/pyro_buffer.py. Every device of ip/pyro_buffer.spice is a device of its own in the layout.

## Placement

| group | devices | order | well (body) |
|---|---|---|---|
| follower | Xfollower1 to Xfollower4, lvt 40/2 | `vss F out F vss F out F vss` | out |
| source | Xsource1 to Xsource4, 2/4 | `vdd S out S vdd S out S vdd` | vdd |

The follower's diffusion is 40 um tall, so an n-tap column on out stands at each side of it and joins the tap strip below. With the strip alone, the upper half of the diffusion lay more than 15 um from a tap (LU.3). The two wells are 1.27 um apart.

vss, in and out are labelled on met2 at the bottom edge, and vdd and pbias at the top edge.

| figure | value |
|---|---|
| cell | 20.2 um x 47.1 um |
| area (pyro_buffer.area_um2) | 951 um2 |

## Wiring

From the extraction of `signoff run signoff/buffer.toml` (`build/venv/bin/python tools/net_capacitance.py build/signoff/buffer/netlists/pyro_buffer.spice vdd vss in out pbias`):

| net | vdd | vss | in | out | pbias |
|---|---|---|---|---|---|
| fF | 12.6 | 16.8 | 19.5 | 75.5 | 5.7 |

Most of out's 75 fF is its own well, which the 10 pF load makes negligible. pyro_buffer.wiring_fF is 99.5 fF.

## Output resistance

The buffer bench holds in at vcm, from a PMOS diode at 5 nA as the bias block makes it (the level at which the OTA holds ota_out), takes pbias from a 2/4 diode carrying 20 nA from vdd, loads out with 10 pF and injects 1 A of ac current into out. R_out is |v(out)| at 10 Hz. The run fails unless the sources have 120 mV of VSD and the follower conducts.

| corner | R_out | limit |
|---|---|---|
| tt | 0.523 MOhm | at most 1 MOhm |
| ss_cold | 0.493 MOhm | at most 1 MOhm |
| ff_hot | 0.575 MOhm | at most 1 MOhm |

These come from `signoff run signoff/buffer.toml`, which ended SIGNOFF PASS.

![Output buffer](img/buffer_layout.png)

The picture is drawn by `make layout-view`.
