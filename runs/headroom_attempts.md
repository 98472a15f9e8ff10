# Headroom attempts

The budget holds, at every corner on the extracted core, M1 and M1c at least 0.1 V above
saturation and the pair and the sinks at least 30 mV above it at the trough of the -25 dBm
two-tone run, and the input P1dB at 500 MHz at -12 dBm or more. The noise rows must stay met while
the stack changes: the specification's 4.5 dB at 500 MHz, and the project's 4.5 dB with the drawn
gate and bus resistance, which read 4.47 dB at `ss_hot_low` before the input buses were strapped and
4.42 dB after.

Each attempt ran on a scratch copy of the project with the change made, as `signoff sim
signoff/lna.toml ac noise twotone compression --corner C --samples 0` at tt, ss_hot, ss_cold and
`ss_hot_low`. Attempts 2 and 3 changed the drawing with the netlist and ran on the extracted core.
Attempt 1 has no drawing (an isolated p-well is not drawn), so it ran with `--schematic` against
the schematic of the landed circuit, and its compression ran on a shorter staircase (-30, -14, -12
and -10 dBm, 700 ns a level) that only reads the 1 dB point where it lies above -14 dBm. Margins
are in mV, read by the probes of the `twotone` bench; the noise figure is the `noise` bench's at
500 MHz, without gate or bus resistance.

## Starting point

The landed circuit, extracted (`signoff sim signoff/lna.toml twotone compression --corner C
--samples 0`):

| Corner | M1 | M1c | Pair | Sinks | P1dB (dBm) | NF (dB) |
|---|---|---|---|---|---|---|
| tt | 232 | 130 | 24 | 85 | -13.09 | 3.67 |
| ss_hot | 58 | 32 | -0.5 | 74 | -14.30 | 4.18 |
| ss_cold | 261 | 240 | -1.2 | 53 | -15.38 | 3.08 |
| ff_cold | 425 | 258 | 44 | 90 | -12.58 | 3.16 |
| ss_hot_low | 21 | 100 | 3 | 58 | -12.70 | 4.33 |

The compression bench's levels show which device leaves saturation first: the pair near -17 dBm
at every corner but ff_cold, then M1c at tt, ss_hot and ff_cold and M1 at `ss_hot_low`. At ss_cold
the pair alone sets the 1 dB point, while M1 and M1c keep more than 0.2 V.

`python3 design/analysis.py --stack` puts the stack's drops on the schematic. Between the pin and
the core output there are 0.72 V at ss_hot and 0.68 V at `ss_hot_low`. M1 and M1c need their
saturation voltages, 0.1 V each and M1c's share of the output swing (0.31 V at -25 dBm), which
comes to about 0.82 V at ss_hot. The stack is about 0.1 V short there, and the pair is 30 mV
short on top of that.

## Attempts

| | Change | M1 | M1c | Pair | Sinks | P1dB (dBm) | NF (dB) | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | M1c with its body on its source (schematic) | tt 322, ss_hot 122, ss_hot_low 98 (was 227, 54, 18 on the schematic) | tt 64, ss_hot -14, ss_hot_low 41 (was 113, 15, 86) | ss_hot -18 (was -22) | unchanged | tt -15.3 (was -13.9), ss_hot_low -14.0 (was -13.5) | -0.02 to -0.06 | M1's drain rises by the body effect, about 0.11 V, and M1c loses the same. The 1 dB point falls, because M1c sets it. Not kept. |
| 2 | Loads 10 % lower (strips 11.05 um long) | ss_hot 66, ss_hot_low 26 | ss_hot 107, ss_hot_low 171 | ss_hot 10, ss_hot_low 11 | 54 to 86 | ss_hot -13.49, ss_hot_low -11.77 | ss_hot_low 4.46, tt 3.78 | The gain falls 0.74 to 0.76 dB and the 1 dB point rises 0.8 to 0.9 dB. The noise figure rises 0.13 dB, which takes the row with gate and bus resistance to about 4.55 dB even with the strapped buses. Not kept. |
| 3 | As 2, with 50 P units a side in the buffer (was 36) | as 2 | as 2 | as 2 | as 2 | ss_hot -13.56, ss_hot_low -11.93 | ss_hot_low 4.42, tt 3.74 | The buffer's extra current takes back 0.04 dB of noise for 2.4 mW more at tt (13.65 mW), so the row with gate and bus resistance still reads about 4.51 dB with the strapped buses. Not kept. |

## Why the rows stay missed

Every volt that the stack needs at the hot corners comes from the load. The load's drop and the
output swing are the only reserve. In attempt 2, each dB of gain taken from the loads gave M1 and
M1c together about 0.11 V at ss_hot, the pair about 15 mV and the compression point about 1.1 dB,
and cost about 0.17 dB of noise figure at `ss_hot_low`. Meeting every margin row at ss_hot needs
about 2 dB of gain, and the 1 dB point needs about 2.1 dB, which would take the noise figure at
`ss_hot_low` to about 4.7 dB. The noise rows have 0.08 dB to spare there with the gate and bus resistance. The body tie only
moves the shortfall between M1 and M1c. The pair's margin is set by the pin level, which the
sinks' degeneration also needs, and by its source following its gate through the degeneration.

So the margin rows of M1, M1c and the pair and the compression row stay in `signoff/pending`,
with the landed circuit's figures as their best.
