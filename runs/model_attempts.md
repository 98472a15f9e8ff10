# Model attempts on the held-out IIP3

The row `model_iip3_900mhz` holds the model's IIP3 with tones at 900 and 910 MHz, -30 dBm a
tone, within 0.5 dB of the transistors' at every corner. The fit uses the tones at 300 and 310 MHz
and never the pair at 900 MHz. Each attempt below ran as `signoff sim signoff/lna.toml model
--samples 0` at the five corners on the extracted core, with the model of that attempt, and its
cards are in `runs/model_attempts/attemptN_CORNER.spice`. The transistors' IIP3 in dBm, read from
the same runs:

| Tones | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| 300 and 310 MHz (fitted) | 0.08 | -2.33 | -1.06 | 1.15 | -1.83 |
| 600 and 610 MHz (attempt 2 only) | 0.64 | -2.02 | -0.06 | 1.73 | -1.68 |
| 900 and 910 MHz (held out) | 0.44 | -2.24 | -1.27 | 2.14 | -1.62 |

The IIP3 does not move monotonically with frequency at tt, ss_hot and ss_cold, so a model whose
nonlinearity sees the signal through one fixed path cannot follow it to 0.5 dB everywhere.

## Attempt 1: envelope time from the model's own gain law

The model holds a cubic at the pins (`g3`) and an envelope that lowers the input conductance and
the gain with the pins' mean square, low-passed with `tau_env`. `tau_env` was fitted so that the
model's gain law, driven by the recorded pins, gave the transistors' gain over the first 1 us of
the -10 dBm record.

| Corner | tau_env (ns) | g3 (1/V^2) | Model IIP3 at 900 MHz (dBm) | Error (dB) |
|---|---|---|---|---|
| tt | 77 | -5.19 | 0.91 | 0.47 |
| ss_hot | 9.8 | 0 | -4.53 | 2.29 |
| ss_cold | 445 | -7.47 | -0.28 | 0.99 |
| ff_cold | 143 | -5.24 | 2.01 | 0.13 |
| ss_hot_low | 7.3 | 0 | -3.40 | 1.78 |

At the hot corners the fitted time fell to under 10 ns, because the transistors take most of
their compression within the first 10 ns and the law puts all of it on the envelope. An envelope
that fast follows the 10 MHz beat and adds IM3, so even with `g3` = 0 the model's IIP3 at the
fitted pair was 1.9 to 2.7 dB low. Three corners miss.

## Attempt 2: a second cubic at the output, fitted at 600 MHz

`tau_env` was read as the time constant of one exponential fitted to the transistors' gain,
which gives 100 to 300 ns. A second cubic, `g3_out`, acted on the band-limited output, so that the
output's share of the IM3 changes with the gain's roll-off, and the two cubics were fitted to the
IIP3 at 300 and at 600 MHz.

| Corner | g3 | g3_out | Model IIP3 at 900 MHz (dBm) | Error (dB) |
|---|---|---|---|---|
| tt | -0.63 | -0.060 | 1.55 | 1.11 |
| ss_hot | -10.09 | 0.005 | -1.46 | 0.79 |
| ss_cold | -1.38 | -0.060 | 0.50 | 1.77 |
| ff_cold | -1.01 | -0.060 | 2.40 | 0.25 |
| ss_hot_low | -11.04 | 0.014 | -1.26 | 0.36 |

No pair of cubics met both fitted frequencies at tt, ss_cold and ff_cold, where the search ended
at its bound, and the 900 MHz error grew at tt and ss_cold. Three corners miss.

## Attempt 3: one cubic, envelope time matched to the model's own settling (landed)

The second cubic was removed. `tau_env` is set so that the model's own gain, started at zero and
read as one exponential in the same way, settles with the transistors' time constant. This is the
model of this revision, and its run is `signoff run signoff/lna.toml`.

| Corner | tau_env (ns) | g3 (1/V^2) | Model IIP3 at 300 MHz (dBm) | Model IIP3 at 900 MHz (dBm) | Error at 900 MHz (dB) |
|---|---|---|---|---|---|
| tt | 201 | -6.28 | 0.16 | 0.90 | 0.46 |
| ss_hot | 237 | -9.62 | -2.28 | -1.43 | 0.82 |
| ss_cold | 378 | -7.40 | -1.03 | -0.24 | 1.03 |
| ff_cold | 140 | -5.20 | 1.44 | 2.03 | 0.12 |
| ss_hot_low | 95 | -9.84 | -1.75 | -1.20 | 0.42 |

The fit matches the IIP3 at 300 MHz in its own steady-state balance; the model's run reads 0.03
to 0.29 dB from it, because the 300 ns two-tone record ends before an envelope of 100 to 380 ns
has settled. Two corners miss, and the row stays in `signoff/pending` with these figures.
