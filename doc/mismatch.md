# Mismatch records

These runs use the kit's mismatch models with fixed seeds. The sections on the 200 offset samples, the transimpedance and the THD were run on the schematic with junction areas and estimated wire loads, before the attenuator was drawn. The last section repeats the transimpedance and THD rows with the extracted array. All of them predate the cells' MIM hold capacitor and the four-slice buffer, which also changed which device each sample's draws fall on, so the README's table gives the current figures. CI runs the same benches in fewer samples (the offset row in 30 samples at tt, ss_cold and ff_hot, and the gain and THD rows in 30 samples at every corner of signoff/pyro.toml, both now from the thd bench).

## Output offset in 200 samples

We ran the offset bench in 200 samples at tt on a seed other than CI's:

    signoff sim signoff/pyro.toml offset --corner tt --samples 200 --seed 7

| figure | value |
|---|---|
| mismatch-free level | 942.7 mV |
| sample levels | 915.1 mV to 975.1 mV |
| sigma of the level | 12.6 mV |
| worst deviation | 32.4 mV (sample 70161) |
| limit | 60 mV |

The worst of 200 keeps 46 % of margin. The first cut gave a sigma of 14 mV and a worst of 37 mV on other seeds, and 45.8 mV in CI's 30 samples. CI's 30 samples now give 33.6 mV at worst (ff_hot).

## Transimpedance at 10 Hz in 30 samples

The ac bench in CI's 30 samples at every corner of signoff/pyro.toml, the last row from a second run after sf_cold became a corner:

    signoff sim signoff/pyro.toml ac --corner tt,ss_cold,ff_hot,fs_hot,ss_hot --samples 30
    signoff sim signoff/pyro.toml ac --corner sf_cold --samples 30

| corner | mismatch-free (MOhm) | samples (MOhm) | sigma (MOhm) | sigma over mean |
|---|---|---|---|---|
| tt | 3.912 | 3.707 to 4.096 | 0.096 | 0.025 |
| ss_cold | 3.567 | 3.367 to 3.753 | 0.094 | 0.026 |
| ff_hot | 4.316 | 4.108 to 4.494 | 0.096 | 0.022 |
| fs_hot | 4.279 | 4.074 to 4.455 | 0.095 | 0.022 |
| ss_hot | 4.099 | 3.897 to 4.266 | 0.092 | 0.023 |
| sf_cold | 3.497 | 3.295 to 3.682 | 0.093 | 0.027 |

Every sample lies inside 3.2 MOhm to 4.8 MOhm, so the row keeps 25 % of margin to its 2.5 MOhm and 6.5 MOhm limits at every corner and sample. The first cut spread from 3.23 MOhm to 5.55 MOhm at tt (sigma 13 %).

The share of each block was found by switching mismatch off in every other block of a run's netlist (a subcircuit parameter `mc_mm_switch=0`), outside the project. In the first cut the bias block gave 10.8 % of sigma, the cells 3.8 % and the attenuator 1.3 %. After the repair the bias block gives about 1.3 % and the cells about 2.1 %.

## THD in 30 samples

From the same `signoff run signoff/pyro.toml` as the README's table, the thd_mismatch row: the worst sample reads 3.63 % (ff_hot sample 6), 3.21 % at tt, 3.15 % at ss_cold, 3.18 % at fs_hot, 3.04 % at ss_hot and 3.18 % at sf_cold. The limit is 5 %, so the worst sample keeps 27 % of margin.

## Transimpedance and THD with the drawn attenuator

From `signoff run signoff/pyro.toml` with the extracted array, the run behind the README's table:

| corner | mismatch-free (MOhm) | samples (MOhm) | sigma (MOhm) | sigma over mean | worst THD (%) |
|---|---|---|---|---|---|
| tt | 3.912 | 3.667 to 4.096 | 0.117 | 0.030 | 2.34 |
| ss_cold | 3.739 | 3.493 to 3.934 | 0.120 | 0.032 | 2.50 |
| ff_hot | 4.155 | 3.914 to 4.328 | 0.113 | 0.027 | 2.31 |
| fs_hot | 4.584 | 4.321 to 4.775 | 0.124 | 0.027 | 2.87 |
| ss_hot | 4.258 | 4.011 to 4.436 | 0.116 | 0.027 | 2.48 |
| sf_cold | 3.215 | 2.998 to 3.385 | 0.106 | 0.033 | 1.90 |

The mismatch-free level moved at every corner but tt, because the schematic's 100-finger input device had copied at 46 to 55 rather than 50 at the corners (doc/failures.md). The lowest sample, 3.00 MOhm at sf_cold, keeps 20 % of margin to the 2.5 MOhm limit, under the 25 % aim, and lies below the plan's 3.2 MOhm. The spread at tt rose from 0.025 to 0.030. The rise was not traced further. The drawn array has the same gate area as the schematic's, and in the atten bench the mismatch of its units matches the schematic's (doc/attenuator_layout.md), while a sigma from 30 samples is uncertain by about 13 % and every sample now draws other numbers for every device. THD in mismatch fell to 2.87 % at worst (fs_hot sample 23).
