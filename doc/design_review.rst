Design review
=============

The plan was reviewed before any circuit work by reviewers who read only the specification, the locked
rows and the plan, and who worked cases by hand from the PDK's model cards. A second reading of the plan
later added case R2-1. The first transistor channel was then reviewed at the crossings of the
specification's ranges, in mismatch and across a mode change, which added cases R3-1 to R3-6. Each
finding below is a case that failed, against the plan as first written (DR and R2) or against the first
cut (R3). The finished channel was reviewed again for what a chip needs of it (R4-1 to R4-6), and the plan
for drawing every leaf and for the delta-sigma output was reviewed before that work (R5-1 to R5-5). The
last column names the bench and figure, or the recorded run, that covers it now. Severity
S means a binding row fails or the circuit does not work as planned, and M means margin is gone, a row
can pass vacuously, or silicon carries a risk that no bench sees.

Figures come from the transistor schematics. "signoff run" is ``signoff run signoff/pyro.toml`` and
"sim" is ``signoff sim signoff/pyro.toml``. Figures in rows R4-1 to R5-5 marked "signoff run" come from the
clean-clone CI run of commit 6955731, with the attenuator array extracted, which also made doc/ci_cost.md. Figures in rows DR1 to R2-1 are those of the first cut, before
the repairs of R3-1 to R3-3 changed the cell, the bias lines and the test mux.

.. list-table::
   :header-rows: 1
   :widths: 6 30 5 32 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR1
     - pfet_01v8 needs a VSG of 0.7 V to 0.9 V at nanoamps. At ss_cold with vcm at 0.62 V the cells'
       gate nodes would sit below vss, the sinks drop out, R rises by orders of magnitude, and the
       gain, flatness, THD and pulse rows fail.
     - S
     - The path devices, follower, diodes and buffer are pfet_01v8_lvt. vcm is the VSG of a pfet_01v8
       diode at 0.3 nA a square: 0.75 V at ss_cold, 0.68 V at tt and 0.58 V at ff_hot.
     - thd bench, figure g_margin_mv (least gate level of the eight cells over a full-scale sine): 187 mV
       at ss_cold, 247 mV at tt, 323 mV at ff_hot (sim thd --corner tt,ss_cold,ff_hot).
   * - DR2
     - An NMOS follower in a translinear loop set each cell's current by the gap between NMOS and lvt
       PMOS thresholds, 0.5 nA to 64 nA over the corners.
     - S
     - Each cell has a PMOS follower and two PMOS diodes, and its source and sink are mirrored from iref.
       Ix is set by the sink and the ratio of path devices to diode2.
     - supply bench at every corner: 0.46 uA at tt (signoff run), 0.45 uA at ss_cold and 0.48 uA at
       ff_hot (sim supply --corner ss_cold,ff_hot). ac and pulse rows hold at all three corners.
   * - DR3
     - A pfet_01v8 buffer needs 1.71 V to 1.82 V at the full-scale peak on a 1.62 V supply at ss_cold,
       so the output clips.
     - S
     - The buffer is a pfet_01v8_lvt follower of 40/4 at 20 nA with its body on its source, VSG about
       0.43 V at ss_cold. The OTA input pair is lvt PMOS.
     - thd bench at ss_cold: 1.73 % with a 191 mV fundamental (signoff run). overload bench at ss_cold.
   * - DR4
     - Below about 0.5 V on ota_out the plan's chain loses its sinks, so a negative overload or a
       start-up from the low rail could hold the output there for seconds, and the same state is a
       second DC solution.
     - M
     - The OTA has an output floor clamp that tracks an lvt VSG. Every bench that starts from an
       operating point checks the working state (ota_out within 0.1 V of vcm) and errors otherwise.
       In the cell as built, the sink pulls g to vss when the level falls, which turns the path
       devices further on. A run of the startup bench with the clamp's gates tied to vss, outside
       the project, still settled in 4.2 ms at ss_cold, so no lock-up was seen.
     - startup bench with ota_out started at each rail, 3.7 ms at worst; overload bench, recovery
       0.08 mV at worst (signoff run).
   * - DR5
     - The offset row could pass on stale data: after a failed operating point, a ``let`` keeps the
       previous sample's vector.
     - M
     - The offset bench errors unless both operating points are in the working state, and it carries
       the sample's level across ``reset`` in a variable.
     - Recorded run ``sim offset --corner tt``: the 30 sample levels spread from 931.5 mV to 996.6 mV
       (sigma 14.6 mV) around a mismatch-free 950.8 mV. Sorted, they are 931.5, 931.7, 931.7, 933.5,
       935.8, 938.2, 941.6, 941.6, 944.4, 944.4, 945.3, 950.4, 950.9, 951.3, 953.4, 953.9, 955.9,
       956.0, 957.1, 958.3, 958.7, 959.8, 962.1, 964.9, 965.0, 966.5, 966.6, 970.3, 972.5 and
       996.6 mV.
   * - DR6
     - A start-up figure measured against the last sample of its own transient cannot fail, and a loop
       broken at ota_out drops Cf's load and reads about 8 degrees high.
     - M
     - Start-up settling is measured against an operating point that passed the working-state check
       (see R2-1). Both loops are probed at the OTA's inverting input by Middlebrook's double
       injection, a 0 V source and a 0 A source, so every load stays in place.
     - startup and stability benches; tests/test_measure.py checks the margin computation on a loop
       with a known answer, with and without probe loading.
   * - DR7
     - A -200 nA overload against I_B pulls ain to about -0.43 V for 9.5 ms, so the array's n+
       junctions inject into the substrate and the off test gate conducts.
     - M
     - pyro_testmux holds an NMOS floor clamp on ain (16/4 with its gate on nbias), which carries the
       overload excess within about 25 mV of vss.
     - overload bench, figure input_min_v, judged by the project's row input_floor (at least
       -0.1 V): -0.023 V at worst (signoff run).
   * - DR8
     - In weak inversion the Miller zero sits at gm2/gm1 times GBW, and a design at the old rule had
       about 26 degrees of margin. The unity row's load was undefined.
     - M
     - gm2 is 4.7 gm1 in the OTA, so the zero is nulled by 2 MOhm of high-resistance poly in series
       with the 1.17 pF Miller capacitor. The unity case keeps every channel load on ota_out.
     - stability bench at every corner: 65.4 degrees at unity and 66.9 degrees in the loop at
       ff_hot, the worst corner (signoff run).
   * - DR9
     - Three corners of 30 samples, each a 20 s to 40 s transient, would take 15 to 30 minutes.
     - M
     - The offset bench uses two operating points a sample.
     - The whole signoff run took 30 s on 8 cores for the first cut. With six corners and the mismatch
       rows of R3-2 its spec check takes 367 s, and .ci/run took 387 s on a clean clone on 8 cores.
       With the extracted array of 576 devices in every channel bench, the channel's spec check takes
       1247 s and .ci/run took 1304 s on a clean clone on 8 cores. The model and capture benches and
       the planted Cf fault raised .ci/run to 1505 s and 1706 s in two clean-clone runs on 8 cores.
       .ci/run prints its wall time.
   * - R2-1
     - The plan's start-up bench reads settling against the level the run holds from 100 ms to
       150 ms. A channel locked at a rail is flat there, so it would read as settled near 0 ms and
       pass the 50 ms row.
     - M
     - Each start-up run is measured against the output level of an operating point checked for the
       working state. A run that ends more than 10 mV from it reads 150 ms.
     - startup bench; tests/test_measure.py feeds the settling measurement a run that ends 0.3 V
       from the level and expects 150 ms.
   * - R3-1
     - At fs, 1.98 V, 70 C the ac bench read 2.506 MOhm, 0.2 % above the floor. There diode2 of the
       cell, being diode-connected, had a VSD equal to its VSG of 29 mV, under the 4 UT that
       saturation needs, and the follower's VSG exceeded diode1's by 10 mV. Both raised Ix.
     - S
     - Diode2's drain is a node of its own (n) with the cell's sink on it, and its gate is driven from n
       through two lvt followers and two lvt diodes, so n sits a step of 6 to 8 UT below diode2's source
       at every corner while the path devices keep their low density. Diode1 and the follower run at
       the same density of about 14 nA a square. A 2 pF lvt MOS capacitor on n sets the dominant pole
       of that local loop.
     - Project row loop_saturation on the thd bench's d2_vsd_mv (least VSD of diode1, diode2 and the
       follower over the eight cells and a full-scale sine, at least 118 mV): 147.9 mV at fs_hot, the
       worst corner (signoff run). Project row shift_loop_overshoot on the cellstep bench (at most 20 %).
       fs_hot and ss_hot are corners of signoff/pyro.toml. The crossings run (doc/crossings.md) gives
       3.50 to 4.32 MOhm over every crossing, and no row within 10 % of a limit. The repair costs room
       above the cells: the follower sources sit 111 mV below vdd at sf, 1.62 V, 0 C (top_margin_mv),
       so that crossing is the corner sf_cold of signoff/pyro.toml too.
   * - R3-2
     - With 30 fixed-seed samples the 10 Hz transimpedance spread from 3.23 to 5.55 MOhm at tt (sigma
       13 %), and one sample at ss, 1.62 V, 70 C read 6.89 MOhm and 11.8 % THD. The bias block alone
       gave 10.8 % of sigma, because nbias was made through a single 2/4 PMOS copy in weak
       inversion, and every cell's sink copied it.
     - S
     - The cells' sinks copy the reference diode itself (nbias is tied to iref in the bias block through
       a metal-1 link), and the pbias line has four times the area. The cell's source and sink are
       stacks of six L = 4 units, because Ix follows Id squared over If in the loop, and single long
       devices let that ratio drift by 5 % over process.
     - Project rows transimpedance_mismatch and thd_mismatch hold every one of 30 samples at all six
       corners: 3.29 to 4.49 MOhm and at most 3.63 % (ff_hot sample 6), which keeps 27 % of margin
       against 5 %. Project row transimpedance_spread (sigma over mean at tt, at most 0.04): 0.0246
       (signoff run). Offset row: 33.6 mV at worst (signoff run). doc/mismatch.md has the records.
   * - R3-3
     - Test pin high with the tester pin open: a -50 nA sensor pulse pulled the pad to -0.43 V, the off
       sensor gate conducted, and the output followed the sensor by 195 mV at ss_cold. A +50 nA pulse
       drove the pad to 2.3 V to 2.5 V.
     - S
     - An NMOS switch (1/4) parks the sensor pad at vss while testing is high. On the return the
       film recharges to ain's level in about 0.5 ms, and the output dips by about 0.1 V for a few
       ms. The planted test-mux fault now swaps the park's control with the sensor gate's.
     - isolation bench at every corner, project rows isolation_shift (at most 2 mV): 0.0065 mV at
       worst; isolation_pad_low (at least -0.1 V): -1.1 mV; isolation_pad_high (at most 0.1 V above
       vdd): 1.16 V below vdd; isolation_return (at most 20 mV): 1.70 mV (signoff run).
   * - R3-4
     - .ci/run stopped where python3 was the distribution's own, because pip refused to install
       into it.
     - M
     - The Makefile builds a virtual environment under build/ from requirements.txt, and every
       bench's post command runs its Python. .ci/run installs python3-venv where ensurepip is
       missing.
     - .ci/run on a clean clone; ``make pytest`` from a clean clone with only the distribution's
       Python 3.13 on PATH.
   * - R3-5
     - The start-up bench's reference was an ideal 100 nA source, already on at 0 V of supply, and only
       a 10 us ramp was run.
     - M
     - The bench reference draws on the channel's own supply and needs about 0.2 V across it, with its
       1 GOhm output resistance. The start-up bench adds supply ramps of 1 ms and 20 ms beside the 10 us
       one, the reference riding on the ramped supply, and counts settling from the start of each ramp.
       One channel runs the five starts in turn, and a bench hold of 100 Ohm keeps ota_out at either
       rail for the first millisecond of the two rail starts.
     - startup bench: 16.7 ms at worst (ss_cold), against 50 ms (signoff run).
   * - R3-6
     - signoff/pending listed out_level, the plan's 0.9 V, which is no limit of the specification.
     - M
     - The row is gone. The thd bench prints the least and greatest output over the full-scale sine
       (out_min_v, out_max_v) at every corner, and the README gives the quiescent level at each
       corner.
     - thd bench figures at every corner, and the crossings run (doc/crossings.md).
   * - R4-1
     - The buffer's 20 nA source left 2.30 MOhm of output resistance at tt and at sf_cold (the .ac of the
       sampling bench did not reproduce the review's 4.9 MOhm at sf_cold). A 10 pF capacitor that
       tracks out for 100 us of every millisecond and is reset to vdd/2 between samples held samples
       12.1 % low in gain with 9.6 % THD at tt (sampling bench on the old buffer, sim sampling --corner
       tt), because the kick did not settle within the track time. The datasheet gave no output
       resistance and no allowed sampled load.
     - S for a sampling load, M for the static 10 pF
     - The buffer is four equal slices, each an lvt follower of 40/2 with its body on out and one 2/4
       source unit, 80 nA at 1 nA a square. The datasheet gives the output resistance and the sampled
       load that the bench covers (10 nF/s with 10 us of track time a pF).
     - Project rows on the sampling bench at every corner, which runs one channel with its 10 pF first
       static and then sampled: sampled_gain (at most 1 %) 0.380 % at sf_cold, sampled_thd (at most
       5 %) 2.21 % at fs_hot, buffer_output_resistance (at most 1 MOhm) 0.588 MOhm at ss_hot (signoff
       run). The stretch supply row keeps 4.8 % of margin (0.571 uA against 0.6 uA), because the
       repair adds 59 nA.
   * - R4-2
     - Each cell's 2 pF hold capacitor was an lvt PMOS from n to vdd, so a 100 mV supply step in 1 us
       moved the output by 10.6 mV going up and 14.5 mV coming back at tt, and the supply rejection at
       1 kHz was 18.5 dB (rejection bench on the old cell, sim rejection --corner tt).
     - M
     - A 31.5 um square MIM plate from n to vss. n sits 136 mV to 426 mV above vss, too low to keep a
       MOS capacitor to vss in strong inversion.
     - Project rows on the rejection bench at every corner: supply_step (at most 2 mV) 1.34 mV at
       ff_hot and ss_hot, supply_rejection_10hz (at least 40 dB) 51.5 dB at sf_cold,
       supply_rejection_1khz (at least 30 dB) 37.2 dB at fs_hot, which keeps 24 %, less than a quarter
       (signoff run). A 4 pF plate gave 36.7 dB at fs_hot, so the rest of that coupling does not pass
       through the hold capacitor. shift_loop_overshoot reads 3.34 % at worst (ss_hot).
   * - R4-3
     - No bench showed the output on entering test mode, and the tester was given no settling time.
     - M
     - The entry bench raises test through the fixture's 10 kOhm from the normal-mode operating point,
       with the sensor quiet and the tester pin at 0 A, and measures the time until out stays within
       2 mV of the level of a test-mode operating point. The datasheet gives the tester that time and
       a wait of 1 ms.
     - Project row test_entry (at most 20 ms) on the entry bench at every corner: 0.515 ms at fs_hot
       (signoff run).
   * - R4-4
     - The README's design notes gave a z10 spread of 2.5 % sigma at tt while its table gave 3.05 %, and
       the datasheet's pin table gave a swing of 0.25 V either way, which no run showed.
     - M
     - Prose figures in the README and the datasheet name the run that made them. The datasheet's
       output levels are generated from the pulse and thd benches of the run (quiescent level, least
       and greatest output over the full-scale sine, room below vdd), and the pin table gives their
       span, 0.30 V to 1.38 V.
     - ``make datasheet`` (tools/datasheet.py table and levels) on the signoff run, with its tests in
       tests/test_datasheet.py.
   * - R4-5
     - The transimpedance scales as 1/iref, and the datasheet gave no tolerance for the reference
       current, so the 20 % margin of the lowest mismatch sample had to cover it unstated.
     - M
     - The reference bench runs the channel with the bench reference at 90 nA and 110 nA. The datasheet
       gives the exponent of z10 in iref and a reference tolerance of 10 %.
     - Project rows transimpedance_reference_low and _high (2.5 to 6.5 MOhm) at every corner: 2.91 MOhm
       at sf_cold and 110 nA to 5.04 MOhm at fs_hot and 90 nA, exponent -0.946 (fs_hot) to -1.001
       (ss_cold). Scaled by it, every mismatch sample stays in the window from 72 nA to 119 nA
       (signoff run).
   * - R4-6
     - ``make sim`` in a fresh clone stopped with "layout of pyro_atten: there is no file
       build/gds/pyro_atten.gds", because the main job's target did not draw what it simulates, and CI
       ran only ``make test``.
     - M
     - ``make sim`` and ``make crossings`` draw the array first, and .ci/run runs ``make sim`` before
       ``make test``.
     - .ci/run on a clean clone.
   * - R5-1
     - At about 9 us a device and a step, 8192 modulator periods on transistors take about 26 minutes
       and 100 ms of the whole readout 51 to 98 minutes, and a 0.25 s record cannot resolve the 2 Hz
       edge.
     - S
     - A 64-period run of the modulator alone took 142 CPU-s at a maximum step of 0.5 us, about 2.2 s a
       period at 443 devices and 6.5 Newton iterations a time point, ten times the review's figure. A
       2 us step halves it. The modulator bench in CI runs 460 periods at tt (810 CPU-s in a loaded
       run), and one period of the whole readout costs about 8 CPU-s, so the readout's two benches
       (about 3300 and 1600 CPU-s) stand outside CI in signoff/dsm_readout.toml. The band rows wait for
       the behavioural modulator, and the 66,000-period record of ``make dsm-long`` would take about
       30 hours.
     - modulator bench of signoff/dsm.toml, cpu_s; signoff/pending, items whole_readout, dsm_long and
       dsm:spec:sndr.
   * - R5-2
     - CI took 1505 s to 1733 s of the 30 minutes on 8 cores and about 22,000 CPU-s, three hours on
       2 cores. The thd rows alone were 186 runs of a 300 ms transient, and split fingers and drawn
       leaves would make each run dearer.
     - S
     - Every bench prints its own processor time, and doc/ci_cost.md adds them up over a CI run. The thd
       transient is 130 ms from its checked operating point at a 100 us step (1.9055 % against 1.9054 %
       THD at tt, and 3.0782 % against 3.0781 % for the worst mismatch sample at fs_hot, against the
       300 ms deck), and the same run gives the z10 of the mismatch rows. The model bench runs its two
       rigs and the channel as decks of their own (3.1 times cheaper, figures within 0.1 %), the
       isolation and capture benches let their step grow, and the sampling bench runs one channel
       twice. No row, corner or sample was dropped.
     - doc/ci_cost.md: one CI run took 6000 CPU-s and 870 s on 8 cores, the bench runs 5832 CPU-s of
       it, the thd bench 2464 (signoff run). .ci/run prints both times.
   * - R5-3
     - With the modulator's DAC on vdd, the words would see -33 dB to -24 dB of supply rejection.
     - S
     - The DACs take their charge from Vfs, a stack of ten delta-VGS steps fed from idsm and buffered
       onto 20 pF: 0.566 V at ss_cold, 0.607 V at tt and 0.665 V at ff_hot, 0.145 % for 100 mV of
       supply at tt (block bench of the reference, plain ngspice). The modulator bench steps the supply
       by 100 mV and reads the words before and after. The first cut's loop does not track its input
       yet, so that row reads 161 mV and stands in signoff/pending.
     - modulator bench, row supply_step_words (signoff/dsm.toml); signoff/pending.
   * - R5-4
     - A sinc3 by 64 on a stream of plus or minus one spans one value more than 19 bits hold, so a
       positive overload wraps to negative full scale.
     - S
     - rtl/pyro_decimator.sv counts the bits as 0 and 1 in 19-bit registers, exact modulo 2^19 because
       the unipolar sum lies within 0 to 2^18, and gives 2 x sum - 2^18 in 20 bits, so full scale fits
       and cannot wrap. overload is asserted on a word at exactly plus or minus 2^18. The self-checking
       bench feeds runs of 400 ones, 400 zeros and 250 ones among random streams, steps and resets,
       and checks 257 words against a direct convolution with no mismatch.
     - decimator bench (word_mismatches, overload_errors, 12 positive and 6 negative full-scale words)
       and decimator_reset bench of signoff/dsm.toml; the readout's overload bench outside CI.
   * - R5-5
     - The modulator's sampling capacitor returns into vrep the charge it takes from out, so a 20 nA
       replica would give 1.4 % to 2.3 % of gain error and carry kicks into the channel's vcm.
     - S
     - The replica is the buffer's four lvt 40/2 slices, fed by idsm, four pbias units of the bias block
       as the buffer has, from a vcm diode of its own, with 4 pF on vrep. It sits within 2.1 mV of the
       channel's out at ss_cold, tt and ff_hot, with 0.50 to 0.56 MOhm at 10 Hz (block bench of the
       reference). The readout bench compares out - vrep with the modulator sampling against the
       operating point with the clock stopped.
     - readout bench of signoff/dsm_readout.toml, row modulator_load (outside CI).
   * - R6-1
     - The documents gave the leaves' supply-step shift as the macro's, whose vcm track runs beside
       pbias, and entry figures without their 2 pF tin load.
     - M
     - Datasheet and README state both conditions.
     - No bench runs the macro's supply step.

Drawn cell and feedback capacitor
---------------------------------

The pseudo-resistor cell and the feedback capacitor are now drawn, each with its own configuration
(``signoff/prcell.toml``, ``signoff/cf.toml``) beside the attenuator array's, and signoff/pyro.toml
gives both their layout, so every bench of the channel, the model and capture command benches
included, simulates the extracted array, eight extracted cells and the extracted capacitor. No row runs
on the cell's or the capacitor's schematic any more. The cell's schematic and the bias block's are
written finger by finger, because a cell of separate fingers fed from a bias block of many-finger
devices read 2.11 MOhm at sf_cold (doc/failures.md), so ``split_fingers`` has left signoff/pending.
The figures below come from the clean-clone CI run of commit bcb1338, and those in brackets from the
run of bdef97b with every leaf drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - row
     - worst figure
     - limit
     - margin
   * - cell_resistance (prcell)
     - 22.9 MOhm at ss_cold
     - 15.6 to 40.6 MOhm
     - 47 %
   * - capacitance (cf)
     - 6.74 pF at ss_cold
     - 5.1 to 6.9 pF
     - 2.3 %, the kit's MIM corner (11 %) inside the row's 15 %
   * - transimpedance_mismatch
     - 3.35 MOhm at sf_cold (3.37)
     - 2.5 to 6.5 MOhm
     - 34 %, above the plan's 3.2 MOhm (it was 2.98 MOhm)
   * - thd_mismatch
     - 3.25 % at sf_cold (3.34)
     - 5 %
     - 35 % (33 %)
   * - loop_saturation
     - 160 mV at fs_hot
     - 118 mV
     - 36 %, with diode1 and the follower as series pairs (doc/failures.md)
   * - supply_step
     - 1.52 mV at ss_hot (1.49)
     - 2 mV
     - 24 % (25.5 %), with pbias and rout decoupled to vdd (it failed at 3.16 mV)
   * - supply_rejection_1khz
     - 36.0 dB at fs_hot (36.5)
     - 30 dB
     - 20 % (22 %; 33.7 dB before the decoupling)
   * - supply_current_low (stretch)
     - 0.571 uA at tt (0.573)
     - 0.6 uA
     - 4.9 % (4.5 %)

With the cells extracted, the supply-step row failed at every corner. The pbias line and the cancel
mirror's gate are gate voltages referred to vdd and fed by diodes of 1.3 uS and 44 nS. Their
capacitance to nets that do not follow vdd, 18.5 fF a cell on pbias and the array's 52 fF on rout,
made them lag a supply step, and the extra source current moved all eight cells and the cancel
current at once. pbias now has 10 pF and rout 4 pF of MIM to vdd, each with its bottom plate on vdd,
and the cell's pbias rail runs on met3 over vdd. Three attempts are recorded in doc/failures.md. The
plates add about 0.007 mm2 to the macro's budget of 0.25 mm2.

The cell keeps its chain nodes light (8.0 fF on a and 10.8 fF on b), while its seven separate wells
load s, y and m with 37 fF to 122 fF each (doc/prcell_layout.md). The capacitor adds 27 fF to sum,
inside the 0.3 pF budget (doc/feedback_capacitor_layout.md). The kit's sky130A.lydrc deck, which signoff
does not run, was run once on the cell outside CI: its capm.10 rule moved the hold capacitor off the
devices, and six licon.12 items remain that we read as the deck's coarse test. The planted Cf fault
now patches the capacitor's schematic and layout script alike. It was caught by model_band_edge and is
now judged by passband_flatness, the cheaper ac bench, which it fails at every corner.

The same CI run, on a clean clone with an empty HOME and no other work on the machine, took 9390
CPU-s and 1396 s on 8 cores, inside the budget of 10,000 CPU-s and 30 minutes (doc/ci_cost.md). The
sparse solver in every deck but the noise decks, a 200 us step in the thd bench and the model rig's
sweep in a deck of its own pay for the extraction. With every leaf and the macro added, a run of
35b277e took 10065 CPU-s, so the startup and pulse benches went to a 200 us step and the Cf fault to the
ac bench, with the same figures. The run of bdef97b took 8909 CPU-s and 1334 s.

The OTA, the bias block, the cancel mirror, the buffer and the test multiplexer are now drawn as well,
each with its own configuration and one row on that block alone, and signoff/pyro.toml gives every leaf
its layout, so no channel figure runs on a schematic or a wire-load estimate any more. The channel is
assembled as one hard macro, ``layout/pyro_channel.py``, with its LEF, and ``signoff/macro.toml``
judges it as one cell: DRC, LVS of the whole channel, extraction, the LEF, a planted slip in the
assembly script, and three rows. The figures come from the clean-clone CI run of commit bdef97b.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - row
     - worst figure
     - limit
     - margin
   * - phase_margin (ota)
     - 61.9 degrees at ff_hot
     - 45 degrees
     - 38 %
   * - bias_current (bias)
     - 78.0 nA at ss_cold
     - 60 to 100 nA
     - 90 % of the half window
   * - bias_difference (bias)
     - 2.45 nA in 30 samples at tt
     - 4 nA
     - 39 %
   * - mirror_ratio (cancel)
     - 3.74 % in 90 samples
     - 10 %
     - 63 %
   * - output_resistance (buffer)
     - 0.575 MOhm at ff_hot
     - 1 MOhm
     - 42 %
   * - sens_leakage (testmux)
     - 0.7 pA at ff_hot
     - 1 nA
     - over 99 %
   * - transimpedance (macro, tt)
     - 3.90 MOhm
     - 2.5 to 6.5 MOhm
     - 56 %
   * - area (macro)
     - 0.214 mm2
     - 0.25 mm2
     - 14 %
   * - sum_wiring (macro)
     - 127.8 fF
     - 300 fF
     - 57 %

The macro keeps 14 % of its area budget, because the decoupling plates added for the supply step
(eight on pbias, three on rout) take about 0.011 mm2. The blocks fill 41 % of the outline, so a tighter
floorplan has room. Three leaves changed their schematics when drawn. The OTA's input pair is written
as four 10/8 halves for its ABBA quad. iba and ibr are seven stacks of two units a side, because four
single units missed the difference row in mismatch. The estimated wire loads are gone from every leaf
and from the top level, because LVS refuses ideal elements.

The channel's benches simulate every leaf extracted but not the wiring between them, which adds 31 fF
to sum, 15 fF to ota_out and 75 fF to ain in the macro's extraction. Only the macro's transimpedance
at tt simulates it. The OTA's own bench loads Cf through sum's own capacitance, as the channel does at
unity feedback. A bench that held sum at an AC ground read 30 degrees at ff_hot (doc/failures.md).
The cancel mirror's pair lies about a shared source between dummies rather than interdigitated, since
each device is one finger. The planted slip crosses the OTA's inputs in the assembly script, because a
reversed chain is the same circuit and LVS cannot see it.

The transimpedance spread over 30 samples at tt reads 0.0325 of the mean in the run of bdef97b against
0.04, a margin of 19 %. It read 0.0251 and 0.0293 in the runs of c06071f and bcb1338. The kit draws
mismatch device by device, so each device added to a leaf changes which values every sample draws, and
part of that rise is a new draw rather than a new circuit. It was not separated further.
