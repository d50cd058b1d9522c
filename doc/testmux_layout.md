# Test multiplexer

pyro_testmux is drawn as one row of single-finger devices: the test gate, the p-tap column, the input floor clamp, and the sensor gate with its park switch, the mode pull-down and the mode inverters. `make layout` writes build/gds/pyro_testmux.gds with layout/pyro_testmux.py. Every device of ip/pyro_testmux.spice is a device of its own in the layout.

## Placement

Groups from left to right:

| group | devices | body |
|---|---|---|
| tin_p | Xtin_p | vdd well |
| tin_n | Xtin_park, Xtin_n | substrate |
| column | p-tap, as tall as the clamp | vss |
| clamp | Xclamp (16/4) | substrate |
| sens_n | Xsens_n, Xsens_park, Xpulldown, Xinv2_n, Xinv1_n | substrate |
| sens_p | Xsens_p, Xinv2_p, Xinv1_p | vdd well |

The test gate and the sensor gate stand on either side of the p-tap column and the clamp, about 8 um apart, so that the substrate between the test pin's diffusions and the sensor's is held at vss. The two vdd wells at the ends have their own tap buses, which meet only through the vdd bus below the row, so that the vss tap band between them stays whole. The column also keeps the clamp's 16 um diffusion within the 15 um that latch-up allows from a p-tap.

Every net rides its own met1 level: tin, test and normal share the level nearest the diffusions on spans of their own, and testing, sens, ain and vdd follow below, with normal, testing, test and nbias above the gates. vdd, vss, test, sens, tin and ain are labelled on met2 at the bottom edge, and nbias at the top edge.

| figure | value |
|---|---|
| cell | 30.5 um x 20.4 um |
| area (pyro_testmux.area_um2) | 622 um2 |

## Wiring

From the extraction of `signoff run signoff/testmux.toml` (`build/venv/bin/python tools/net_capacitance.py build/signoff/testmux/netlists/pyro_testmux.spice vdd vss test sens tin ain nbias normal testing`):

| net | vdd | vss | test | sens | tin | ain | nbias | normal | testing |
|---|---|---|---|---|---|---|---|---|---|
| fF | 13.0 | 19.7 | 3.1 | 3.2 | 1.3 | 8.5 | 6.2 | 7.3 | 8.1 |

ain carries 8.5 fF against the 20 fF that the schematic estimated before the block was drawn. The mode lines carry 7 to 8 fF against the 2 fF estimated, which matters little because they only drive gates. pyro_testmux.wiring_fF is 35.2 fF.

## Sensor leakage

The testmux bench holds test at vdd, ain at 0.6 V (its working level in the channel) and tin at the same level, and biases nbias from a 4/4 NMOS unit at 5 nA, as the bias block's line does. It sweeps the sensor pad from 0 V to ain's level, where the sensor gate carries nothing, and takes the change in ain's current as the current that the open sensor gate passes. The run fails unless the inverters hold normal below 0.1 V and testing within 0.1 V of vdd.

| corner | leakage | limit |
|---|---|---|
| tt | 0.026 pA | at most 1 nA |
| ss_cold | 0.0015 pA | at most 1 nA |
| ff_hot | 0.72 pA | at most 1 nA |

These come from `signoff run signoff/testmux.toml`, which ended SIGNOFF PASS. ff_hot, at 70 C, is the hottest of the drawn corners and reads highest. At 0.72 pA the sensor gate leaks about 1400 times less than the 1 nA limit.

## Planted fault

The channel's planted fault on this block swaps the mode controls of the sensor gate and the park switch. With the block drawn, the channel simulates its extraction, so the patch changes the layout script alike and is built with `make layout`. The drawn block then still passes LVS against the patched schematic.

![Test multiplexer](img/testmux_layout.png)

The picture is drawn by `make layout-view`.
