# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that went in.

## Mirror ratios set by width were off by up to 1.8 times

The first bias block mirrored pbias into a 30/4 source and a 2/4 diode and expected 75 nA. The run at tt gave 137 nA, and nbias from a 1/4 diode sat 100 mV above the reference diode's 0.41 V.

- Cause: the kit's narrow-width shift moves the threshold of a 1 or 2 um wide device by tens of millivolts against a wide one, and at nanoamps that is a factor of two in current.
- Fix: every mirror is built from units of W = 2 um a finger (fingers with `nf`, or repeated devices). An NMOS unit of 2/4 carries 5 nA and a PMOS unit of 2/4 carries 20 nA. I_B is four PMOS units, 80 nA rather than the planned 75 nA.

## Pseudo-resistor at 78 MOhm instead of 200 MOhm

The first chain of eight cells measured 78 MOhm at tt, and its I-V curve did not saturate.

- Cause: the cell's source (2/16) and sink (2/8) came from different lines and lengths, so the first diode carried 2.7 times the follower's current. Its VSG then exceeded the follower's by 50 mV, which raised the path devices' VSG by as much and Ix by about 4 times.
- Fix: diode1 and the follower are sized for the current each really carries, and the ratio of path devices to diode2 was set by fingers at equal length. A chain sweep now reads 200, 194 and 192 MOhm at tt, ss_cold and ff_hot.

## Even-order distortion of 4.1 % at tt and 5.1 % at ss_cold

With a stand-in OTA the thd bench read 4.1 % at tt and 5.1 % at ss_cold, against the 2.2 % that the tanh law predicts. The static transfer was asymmetric, 197 mV for +50 nA and 229 mV for -50 nA.

- Cause: Ix moved by 6 % for each 100 mV of the cell's common-mode level. The follower carried only the small difference of source and sink currents, so the sink's channel-length modulation and the follower's DIBL, both driven by the cell's level, changed the follower's VSG against diode1's. The cells near ota_out swing with the output, so R depended on the sign of the signal.
- Fix: the sink is a self-cascode (16/16 over 2/16), the follower carries 2.9 nA of the 4.8 nA source current, and a PMOS cascode from g holds the follower's VSD at one diode drop. The slope of R fell to 0.5 % for 100 mV, and the thd bench reads 1.75 % at tt and ss_cold.

## Noise bench ran no noise analysis

The first noise bench printed no figure: ngspice reported that no data was saved for the noise analysis.

- Cause: a `save` list of node voltages, placed before the analysis, leaves .noise nothing to store.
- Fix: the noise bench has no save list.

## THD record shorter than one period

The THD measurement refused its record, which lasted 99.9988 ms of a 100 ms period.

- Cause: the transient stored from 200 ms, and its first stored point fell just after the start.
- Fix: the record starts at 190 ms, so the last whole period always lies inside it.

## Planted test-gate fault read as a failed run

The first planted fault swapped the controls of the test-pin gate. In normal mode that gate then joined ain to tin, which the park switch holds at vss, so the testmode bench found no working state and reported an error. signoff does not count an error as a caught fault.

- Cause: the fault broke the normal-mode channel that the row compares against, rather than the test-mode path that it measures.
- Fix: the planted fault swaps the controls of the sensor gate, which opens the sensor path in normal mode, so the row reads a large mismatch.

Once the sensor pad was parked at vss in test mode, the same patch joined ain to the parked pad in test mode, ain fell to vss, and the testmode bench again reported an error. The planted fault now swaps the park's control too, so the pad is parked in normal mode and joins ain in test mode. Both channels keep their working state and the row reads a mismatch of 2.8e8 % or more.

## OTA phase margin of 53 degrees with plain Miller compensation

The first OTA, a lvt PMOS pair into an NMOS mirror and a 40 nA NMOS output stage, had 53 degrees of phase margin with plain Miller compensation.

- Cause: within the 75 nA budget the output stage reaches only 4.7 times the input pair's gm, so the right-half-plane zero sat near five times the GBW and took its phase.
- Fix: about 2 MOhm of high-resistance poly (eight 250 um lengths of the 0.35 um resistor) in series with the 1.17 pF Miller capacitor moves the zero into the left half plane. The stability bench reads 65.4 degrees at unity and 66.9 degrees in the loop at ff_hot, the worst corner. A .noise run confirmed that the kit's res_high_po model gives its thermal noise.

## Wider OTA load mirror cost phase margin

A 4/16 load mirror in the OTA lowered its offset and noise but put the mirror pole near 70 kHz, so the second pole fell to 2.2 GBW at ff_hot.

- Cause: the mirror's gate capacitance grows with its area while its gm is fixed by its 10 nA.
- Fix: the load mirror is 2/16. The OTA's offset sigma rose from 1.2 mV to 1.4 mV and its noise from 9 uV to 12 uV rms over 2 Hz to 50 Hz, both inside their budgets.

## Sensor pad driven past both rails in test mode

With the test pin high and the tester pin open, a -50 nA double-exponential sensor pulse pulled the pad to -0.43 V at ss_cold, and the output followed the sensor by 195 mV. A +50 nA pulse drove the pad to 2.3 V to 2.5 V. The isolation bench reproduced both (shift 194.5 mV at ss_cold and 201.6 mV at ff_hot).

- Cause: in test mode nothing took the sensor current, so it charged the 100 pF film until a junction conducted. Below vss the off NMOS of the sensor gate conducted from its source side into ain.
- Fix: an NMOS switch (1/4) ties the pad to vss while testing is high. The pad now stays within about 1 mV of vss and the output shift is under 0.01 mV. On the return to normal mode I_B recharges the film to ain's level in about 0.5 ms, so the output dips by about 0.1 V for a few ms.
