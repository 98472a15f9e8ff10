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
