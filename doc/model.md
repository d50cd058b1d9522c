# Behavioural model and tester procedure

The behavioural model in `model/channel.py` describes the channel by the equations of its blocks, with every parameter fitted from block simulations at one corner. The model bench (`model/characterise.py`, bench `model` in `signoff/pyro.toml`) runs those simulations through signoff's header and netlist, so the attenuator is its extracted array, and in the same bench run it simulates the whole channel's .ac and .noise. It prints the model's figures beside the transistors' and the 10 Hz error that the specification holds to 5 %.

## Equations

The OTA holds `sum` at `vcm`, so the chain voltage V (ota_out against vcm) follows the current balance at `sum`:

    Cf dV/dt = -F(i) - Ix tanh((V - V0) / (16 Ut))
    F(i)     = a1 i + a2 i^2 + a3 i^3
    out      = b0 + b1 x + b2 x^2 + b3 x^3,   x = V - V0

Here i is the sensor current, F the front end's current into `sum` (the attenuator, the replica and the cancel mirror), and a1 is about -1/50. The chain of eight cells, each Ix tanh(v/2Ut), gives R = 16 Ut/Ix at rest, and Ut carries the path devices' slope factor. V0 is the quiescent chain voltage set by the cancellation residual.

At small signal the OTA's single-pole gain A = A0/(1 + jf/fp) enters the loop, and the transimpedance is

    Z(f) = -a1 b1 / ((1/R + j 2 pi f Cf) (1 + 1/A))

The upper band edge is the frequency at which |Z| falls 3 dB under its 10 Hz value. THD comes from integrating the current balance with the implicit trapezoid rule over four periods of a 10 Hz sine and taking harmonics 2 to 9 of the last period.

The sensor-referred noise density is the front end's and chain's current noise, with white and flicker parts, plus the OTA's input voltage noise driven through the feedback admittance and referred back through a1:

    S_in(f) = si_white + si_flicker/f + (sv_white + sv_flicker/f) |1/R + j 2 pi f Cf|^2 / a1^2

The buffer's noise is left out, and the model bench prints the channel's own integrated noise from .noise beside the model's.

## Parameter extraction

The two rigs and the channel are decks of their own (`model/rig.sp`, `model/ota.sp`, `model/channel.sp`), each with its own bias block and fixture loads, and they run in turn in one bench run. In a single deck every analysis solved all three circuits, and every .ac and .noise repeated their joint operating point through gmin stepping, so a run took 51 to 70 CPU-s a corner against 16 to 24 CPU-s as three decks. Every figure of the bench stayed within 0.1 % of the single deck's at the six corners, and `z10_error_pct` moved by at most 0.002 of a percentage point (`signoff sim signoff/pyro.toml model --samples 0`).

| parameter | rig and analysis |
|---|---|
| Ix, Ut, V0 | the channel body with the OTA left out, `sum` held at vcm and `ota_out` driven about vcm by noiseless followers. A slow triangle of ±0.25 V on `ota_out`, and the mean of its rising and falling halves, gives the chain's I-V, fitted to the tanh law over ±0.16 V |
| b0 to b3 | the same triangle, the buffer output against V, a cubic fit |
| a1, a2, a3 | the same rig, a triangle of ±60 nA of sensor current, a cubic through zero fitted over ±55 nA |
| Cf | the same rig's .ac, the imaginary part of the admittance at 100 Hz |
| A0, fp | the OTA with every channel load on `ota_out`, its loop closed for DC through 1 GH and opened above a few mHz, a single pole fitted to 1 Hz to 1 kHz |
| si_white, si_flicker | .noise of the held `sum` current, referred to the sensor current, fitted over 1 Hz to 200 Hz |
| sv_white, sv_flicker | .noise of the OTA rig, referred to its input |

The sweeps are transient triangles rather than DC sweeps, because ngspice's DC sweep of the chain falls back on gmin stepping at every point. A 51-point sweep took 8 minutes in the full deck at tt, and the two triangles take 4.5 s in the rig's own deck at tt. The capacitive current is the half difference of the two halves and drops out of their mean. The fit span is ±0.16 V because beyond about 0.2 V the chain at sf_cold turns away from the tanh law, and a ±0.24 V fit halved the model's THD there.

The bench also prints the fit's worst departure from the chain's I-V (`chain_fit_error_pct`), the chain's conductance from the .ac at 1 Hz (`chain_g_ac_ns`) as a check on R, and the channel's own 10 Hz transimpedance, band edge and integrated noise from the same run (`z10_ac_mohm`, `f_high_ac_hz`, `in_rms_ac_pa`).

## Rows on the model

Beside the specification's agreement row (`model_agreement`, at most 5 %), the configuration holds the model's own figures to the specification's limits: transimpedance 2.5 to 6.5 MOhm, THD at most 5 %, noise at most 60 pA rms, and an upper band edge above 50 Hz. The planted fault `tests/faults/cf_plate_length.patch` gives one Cf plate a length of 272 um in place of 27.2 um. The model bench then fits a Cf near 20 pF from the block simulation, and the band-edge row fails at every corner.

## Long records

`make mdc` and `make datasheet` use the parameters that a finished `signoff run` left in each model run folder (`build/signoff/pyro/spec/model/CORNER/parameters.json`, or the folder given as `RUN`).

- `doc/mdc.md` gives the minimum detectable current, with its definition, at every corner.
- `doc/img/thd.png` gives THD against sine amplitude, with the thd bench's 50 nA figures as points.
- `doc/img/linearity.png` gives the peak output over peak current of single sensor pulses of 2 nA to 50 nA of both signs, with the pulse bench's 2 nA and 50 nA figures as points.
- `doc/img/noise.png` gives the sensor-referred noise density, with the channel's .noise from the same model run as points.

## Tester procedure

`model/tester.py` is the production test. With `test` high, the tester forces into `tin` four tones of 5 nA peak each, at 2, 10, 50 and 140 Hz, from 100 ms, after 100 ms of zero current. It captures `out` at 1.4 kHz or faster and saves time and voltage as a CSV file.

| step | rule |
|---|---|
| offset | mean output over 50 ms to 100 ms, against the nominal level when one is given |
| gains | one DFT bin at each tone over 150 ms to 650 ms, which holds whole periods of all four |
| flatness | gain at 2 Hz and at 50 Hz against 10 Hz, in dB |
| band edges | a least-squares fit of 1/|H|^2 = a + b f^2 + c/f^2, whose roots are the first-order band-pass's edges. A c that is not positive means a DC-coupled channel, and the lower edge reads 0 |

A capture is refused with one line that gives the reason if it is missing, garbled, unevenly sampled (over 1 % step jitter), too short, sampled under 1.4 kHz, or clipped (within 10 mV of either rail, or a flat top over 0.5 % of the analysis window).

The tones are 5 nA each, so the sum stays at 20 nA peak. With 10 nA tones the chain's gain expansion at 40 nA peak put the procedure's gain 1.4 % above the .ac value at tt, and 140 Hz takes the place of 150 Hz, the third harmonic of 50 Hz. The capture bench (`model/capture.py`, bench `capture`) writes a capture of the transistor channel in test mode into its run folder, runs the procedure on it, and prints its 10 Hz gain beside the .ac transimpedance of the same run. The row `tester_gain` holds the two within 2 % at tt.
