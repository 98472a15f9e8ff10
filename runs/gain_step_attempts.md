# Gain step: attempts

Each attempt is the low-gain mode of `circuits/lna_core.spice` with the sizes named, run with
`signoff sim signoff/lna.toml BENCH --corner C --samples 0` (`--at lg=1` for the benches that take
the mode from `lg`). Attempt 1 ran on the schematic; the others on the extracted core of
`make gds` at their sizes. The high-gain baseline is the core before the gain step, extracted at
tt with the same benches: gain 19.64 dB, upper edge 1556 MHz, noise figure 3.69 dB at 500 MHz.

Every attempt shorts M1's gates across with a P switch and the pair's gates with an 8 um N switch,
adds a shunt at the pins through a 40 um N switch and a shunt across the core outputs through a
P switch.

## Attempt 1: 100 um gate switch, 2 x 100 Ohm at the pins, 2 x 175 Ohm at the outputs (schematic)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| Gain step at 500 MHz (dB) | 12.43 | | 11.20 | | 11.12 |
| Low-gain S11, worst in band (dB) | -9.66 | -8.92 (24 um output switch) | -9.13 | -9.27 (24 um) | -10.14 |
| Low-gain noise figure at 500 MHz (dB) | 10.15 | | | | |
| Low-gain P1dB less high gain's (dB) | 5.34 | | | | |
| Mode change, to low / to high (ns) | 64 / 8 | | 50 / 20 | 32 / 0 | |
| High-gain noise figure with the switches less without (dB) | +0.034 | | | | |

The low-gain two-tone at -25, -20 and -15 dBm read IIP3 of 10.1 to 13.2 dBm at tt with IM3
slopes of 3.0 and 1.75. At -30, -25 and -20 dBm the final core read IIP3 of 8.9 to 10.4 dBm at
ss_hot with slopes of 3.21 and 3.41, so the low-gain levels are -33, -28 and -23 dBm.

## Attempt 2: 160 um gate switch, 2 x 100 Ohm at the pins, 2 x 230 Ohm at the outputs (extracted)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| Gain step at 500 MHz (dB) | 10.88 | (no lower edge in the sweep) | 10.14 | 10.92 | 9.83 |
| Low-gain S11, worst in band (dB) | -8.93 | -8.14 | -8.22 | -9.09 | -9.36 |
| Low-gain P1dB less high gain's (dB) | 4.39 (-8.32 against -12.71 dBm) | | | | |
| Noise figure at 500 MHz, high / low gain (dB) | 3.80 / 9.97 | | | | |

In low gain the pair and the sinks leave saturation near -7.5 dBm at tt, before M1 clips.

## Attempt 3: 160 um gate switch, 2 x 150 Ohm at the pins, 2 x 200 Ohm at the outputs (extracted)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| Gain step at 500 MHz (dB) | 11.42 | 10.93 | 10.66 | 11.48 | 10.25 |
| Low-gain S11, worst in band (dB) | -8.86 | -7.89 | -8.28 | -9.45 | -9.32 |

A weaker shunt at the pins raised the low-gain input resistance and lost S11 at the slow corners,
as the half circuit predicts (`python3 design/analysis.py`: S11 is best near 2 x 100 Ohm).

## A 100 um gate switch with the final shunts (extracted)

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| Gain step at 500 MHz (dB) | 11.34 | 10.84 | 10.06 | 11.33 | 10.25 |
| Low-gain S11, worst in band (dB) | -8.67 | -8.15 | -8.63 | -8.61 | -9.10 |
| Noise figure at 500 MHz, high / low gain (dB) | 3.78 / 10.04 | | | | |

The narrower switch saved 0.03 dB of the high-gain noise figure and cost 0.3 to 0.5 dB of the
low-gain S11.

## Whole sign-off of attempt 3's sizes with 2 x 100 Ohm at the pins (160 um, 2 x 200 Ohm)

`signoff run signoff/lna.toml` on this core gave low-gain S11 of -8.92, -8.18, -8.25, -9.07 and
-9.40 dB (tt, ss_hot, ss_cold, ff_cold, ss_hot_low), but the high-gain noise figure with the
drawn gate and bus resistance rose to 4.55 dB at ss_hot_low, over the 4.5 dB of row
`nf_gate_resistance`, which the core before the gain step met (4.42 dB). Removing the gate
switch from that extracted netlist gave 4.50 dB, the output shunt 4.53 dB and the pin shunt
4.54 dB. The mode change took 108 to 144 ns to low gain at tt, ss_cold and ss_hot. Its other low-gain figures:

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| Gain step at 500 MHz (dB) | 11.42 | 10.93 | 10.65 | 11.48 | 10.25 |
| Low-gain IIP3 at -33 to -23 dBm, worst level (dBm) | 8.42 | 8.06 | 2.90 | 8.88 | 4.42 |
| Low-gain IM3 slopes | 2.57, 2.90 | 3.08, 3.35 | 3.07, 3.11 | 2.99, 3.00 | 2.11, 2.34 |
| Low-gain noise figure at 500 MHz (dB) | 9.97 | 10.38 | 8.88 | 9.61 | 10.41 |
| Mode change, to low / to high (ns) | 108 / 68 | 144 / 2 | 108 / 88 | 66 / 38 | (no value) |
| Low-gain P1dB less high gain's (dB) | | | (no value) | 4.55 | |

The figures before the gain step come from `signoff sim signoff/lna.toml noise --samples 0` on
the core of the previous revision, drawn and extracted the same way.

## Final: 100 um gate switch, C1 of 12 um units, 2 x 100 Ohm at the pins, 2 x 180 Ohm at the outputs

C1's units went from 11 to 12 um (1.8 pF a side), which restores the A_NEG that the off switch
takes. From `signoff run signoff/lna.toml`:

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| High-gain noise figure at 500 MHz (dB) | 3.73 | 4.26 | 3.14 | 3.21 | 4.40 |
| The same before the gain step (dB) | 3.69 | 4.21 | 3.10 | 3.18 | 4.35 |
| The same with gate and bus resistance (dB) | 3.81 | 4.37 | 3.22 | 3.27 | 4.47 |
| Gain step at 500 MHz (dB) | 11.80 | 11.26 | 10.26 | 11.80 | 10.67 |
| Low-gain S11, worst in band (dB) | -8.03 | -7.59 | -8.27 | -8.00 | -8.38 |
| Low-gain IIP3, worst level (dBm) | 10.47 | 6.83 | 2.19 | 8.32 | 4.35 |
| Low-gain IM3 slopes | 2.45, 2.88 | 3.44, 3.60 | 3.08, 3.13 | 2.80, 2.91 | 1.98, 2.25 |
| Low-gain noise figure at 500 MHz (dB) | 10.20 | 10.61 | 8.65 | 9.80 | 10.64 |
| Low-gain P1dB less high gain's (dB) | 4.67 | 5.93 | 4.05 | 4.60 | 6.45 |
| Mode change, to low / to high (ns) | 68 / 4 | 102 / 2 | 54 / 28 | 30 / 2 | 56 / 2 |

At ss_cold the low-gain IIP3 is 2.2 to 2.8 dBm, and the pair's low-gain loop gain there is
0.047, as at the other corners; the cause was not isolated. The
compression bench gave no value at ss_cold (the high-gain gain at -10 dBm still moved 0.051 dB in
its last 100 ns) and at ss_hot_low (low gain fell only 0.98 dB by -6 dBm), so its holds are now
700 ns and the low-gain staircase runs from -14 to -5 dBm; at ss_cold low gain had already
compressed 1 dB by -11 dBm, with the sinks out of saturation from -9 dBm.

The low-gain two-tone levels were moved through -25 to -15, -30 to -20, -34 to -24, -36 to -26
and -33 to -23 dBm (the last kept), with 100 ns of settling at first and 400 ns from the -34 dBm
set on, on the way to these figures; every set missed the slope rows at one corner or more.
