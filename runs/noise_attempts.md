# Noise figure attempts at ss_hot

The budget is 4.2 dB at every corner on the schematic, against a 290 K source and with the drawn
gate resistance added, so that extraction keeps 0.3 dB of the specification's 4.5 dB. Each attempt
below was simulated with `signoff sim CONFIG noise --corner ss_hot` and `signoff sim CONFIG ac
--corner ss_hot`. Attempts 1 and 2 ran on scratch copies of the circuits, in a configuration equal
to `signoff/lna.toml` but for the schematic folder; attempt 3 is the committed circuit, run with
`signoff/lna.toml`. "With gate resistance" is the `noise_gate` bench where it existed, and
otherwise the plain bench with fixed resistors in series with the gates (7, 34 and 17 Ohm on M1,
M2 and M3).

| | Change | NF (dB) | NF with gate resistance (dB) | Other figures |
|---|---|---|---|---|
| 0 | the landed circuit, referred to 290 K | 4.42 | not run | shares M3 0.48, M1 0.47, RL 0.36, M2 0.24, buffer 0.20 |
| 1 | degeneration 2.0 kOhm a finger (was 1.2), loads 370 Ohm (was 345), cascode bias below the supply | 4.12 | not run | input resistance 68.4 Ohm at ff_cold, under the 75 Ohm budget row, so the point was dropped |
| 2 | degeneration 1.43 kOhm, loads 370 Ohm, M1 in 4 um fingers, cascode bias below the supply | 4.24 | 4.32 | input resistance 78.6 Ohm at ff_cold |
| 3 | as 2, with loads of 384 Ohm, 36 P units of 4/0.7 um and a 24-finger follower in the buffer, a local low-density P mirror in the replica, 14 cascode fingers and C1 of 1.74 pF | 4.19 | 4.28 | see below |

Two side steps were tried and left out. Degenerating the buffer's P units with res_high_po
lowered the buffer's share from 0.196 to 0.170 only (4.39 dB). Loads of 395 Ohm gave 4.13 dB, but
an IM3 slope of 3.51 at ss_hot (`twotone`), because M1c's margin fell to 0.30 V.

Attempt 3 is the design. Its shares at ss_hot (`signoff sim signoff/lna.toml noise_gate --corner
ss_hot`) are M1 0.50, M3 0.42, RL 0.33, M2 0.21, buffer 0.14 and the gate resistance 0.066. The
4.2 dB budget is missed by 0.08 dB. The specification's row stays met on the schematic with
0.22 dB for extraction. The cascode and C1 changes came from the crossings (`runs/crossings.md`),
where 85 C with low resistors is now the noisiest case: on the extracted core 4.65 and 4.70 dB with
the gate resistance at ff and ss.

The trade that stops a fourth attempt is the match. Every change that lowers M1's or the sinks'
share raises the input conductance, and the input resistance at ff_cold (78.6 Ohm) is 3.6 Ohm from
its 75 Ohm budget row (77.7 Ohm with the final cascode and C1, 75.4 Ohm at ss, -40 C with low
resistors). The loads, which raise the input resistance and lower the noise, are held by
M1c's headroom at 1.71 V.

# Noise figure attempts at ss_hot_low and across the band

The fifth corner, `ss_hot_low` (ss, 1.71 V, 85 C, resistors and capacitors low), put the
extracted core at 4.63 dB at 500 MHz and 5.55 dB at 100 MHz. The attempts below were simulated on
the schematic with `signoff sim CONFIG noise ac --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_low
--samples 0`, where CONFIG is `signoff/lna.toml` with the schematic folder moved to a scratch copy
of `circuits/` and the core's layout key removed. The figures at 100 MHz and 1 GHz are the same
noise deck moved to those frequencies. `twotone` was run at ss_cold, ss_hot and ss_hot_low where
the table says so. Figures are in dB against a 290 K source, without the gate resistance.

| | Change | NF at ss_hot_low, 100 MHz / 500 MHz / 1 GHz | NF at ss_hot, 100 MHz / 500 MHz / 1 GHz | Input resistance at ff_cold (Ohm) | Other figures |
|---|---|---|---|---|---|
| 0 | the landed circuit | 5.65 / 4.54 / 4.70 | not run | 82.5 | gate-bias resistors 0.63 and flicker 0.27 of noise factor at 100 MHz |
| 4 | RG, R3 and RB2 four times longer (40 kOhm strips), degeneration 2.15 kOhm a finger, C3 0.16 pF, pins and `vcas` 49 mV higher | 4.73 / 4.24 / 4.46 | 4.35 / 3.98 / 4.31 | 76.8 | dropped: under the 75 Ohm budget after extraction |
| 5 | as 4, with 12 sink fingers, C3 back to 0.11 pF and two shunt units in place of four | 4.82 / 4.26 / 4.46 | 4.44 / 4.04 / 4.33 | 83.0 | dropped: `pair_current_floor` 0.29 at ss_cold |
| 6 | as 5, with 8 pair fingers, 10 sink fingers and three shunt units | 4.88 / 4.32 / 4.52 | 4.52 / 4.12 / 4.42 | 83.0 | floor 0.39 at ss_cold (run with 11 sink fingers) |
| 7 | degeneration 2.86 kOhm a finger, two shunt units, pins and `vcas` about 0.12 V above attempt 0 (0.43 and 1.72 V at tt) | 4.74 / 4.19 / 4.40 | 4.43 / 4.02 / 4.32 | 79.9 | dropped: IM3 slope 3.32 at ss_hot (2.69 at ss_cold with the pins 25 mV lower) |
| 8 | as 7, with 9 sink fingers | 4.78 / 4.22 / 4.43 | 4.49 / 4.07 / 4.38 | 82.5 | IM3 slopes 2.75 to 3.21, floor 0.43 at ss_cold |
| 9 | as 8, with 48 P units and a 30-finger follower in the buffer | 4.75 / 4.19 / 4.41 | 4.46 / 4.05 / 4.36 | not run | 2.2 mW more at tt for 0.02 dB at 1 GHz, so it was left out |
| 10 | as 8, with M1 in 42 fingers (was 28), the replica in 3 fingers and 7 sink fingers | 4.63 / 4.14 / 4.39 | 4.35 / 4.04 / 4.41 | 82.4 | dropped: IM3 slopes 2.38 to 2.70 at ss_cold, where the third-order terms nearly cancel at -35 dBm; S11 -11.5 dB |

Attempt 8 is the design. Its split at `ss_hot_low` at 500 MHz is M1 0.59, RL 0.46, M3 0.20,
M2 0.19 and the buffer 0.18. At 100 MHz M1 rises to 0.79 with its flicker noise, and the
gate-bias resistors give 0.15 in all (0.63 before attempt 4).

Four attempts were aimed at the band's edges: longer gate-bias resistors (4), heavier
degeneration (7 and 8), a stronger buffer (9) and a wider M1 against its flicker noise (10). The low edge stays over 4.5 dB at `ss_hot_low`
and `ss_hot`, because M1's flicker noise at 100 MHz adds about 0.2 of noise factor there. A wider
M1 lowers it (attempt 10), but it adds capacitance at the pins and moved the IM3 slope at ss_cold
out of its range. The extracted figures of the design are below.

On the extracted core (`signoff run signoff/lna.toml`, with the C3 shunt cut to 3 um units
against the drawn wiring) the design reads, at 100 MHz, 500 MHz and 1 GHz: 4.84, 4.33 and
4.63 dB at `ss_hot_low` (4.88, 4.38 and 4.68 dB with the gate resistance), and 4.56, 4.18 and
4.59 dB at `ss_hot`. The specification's row at 500 MHz is met at all five corners with 0.12 dB
to spare with the gate resistance, 0.08 dB short of the 4.3 dB aimed for. The band's rows stay
missed, at 4.84 dB, and are listed in `signoff/pending`.
