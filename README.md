# cotwin-cg-lna

A fully differential, inductorless common-gate low-noise amplifier for 100 MHz to 1 GHz on SKY130,
for the front end of a multi-standard receiver. It takes a 100 Ohm differential source and drives
a mixer input (500 fF per side and 20 kOhm differential) through source followers. Its input match
and noise come from multiple feedback: each input drives the opposite common-gate transistor's gate
through a MIM capacitor (negative feedback), and a cross-coupled NMOS pair at the outputs and
cross-coupled NMOS sinks at the inputs add partial positive feedback, whose loop gain stays near
0.2. The cross-coupled sinks cancel part of the common-gate device's channel noise. Every current
is mirrored from a constant-gm bias, so each gm tracks the res_high_po loads.

```
                        lna_top
            ┌──────────────────────────────────────────────────────┐
  inp ──────┤ lna_core ── coutp ─┬──────────── sf_buffer ──────────├── outp
  inn ──────┤  M1, M1c, RL, C1,  │  coutn ──── (AC-coupled pfet ───├── outn
            │  M2 + C3 (pair),   │              followers)         │
            │  M3 + C2 (sinks)   │  fbp = coutn, fbn = coutp       │
            │     ▲ vg1, vcas    └──── vbn ◄── cgm_bias ──► vbp    │
            │     └─────── gate_replica ◄── vbn ────────────┘      │
            └──────────────────────────────────────────────────────┘
```

The core (`lna_core`) is drawn: a gdstk script places its rows and arrays in common-centroid
form, and every row of the sign-off runs on its extracted netlist. The constant-gm bias, the
gate-bias replica and the buffer are simulated as schematics with estimated wire loads. A
Verilog-A model (`model/lna.va`) is fitted at every corner to the extracted transistors. What is
not met is listed in `signoff/pending`.

The datasheet, `doc/datasheet.rst`, tells you how to connect the LNA and use its model, and holds
its curves.

## Results

Every figure below comes from `signoff run signoff/lna.toml`, with `lna_core` extracted from its
layout and the other blocks as schematics, over the corners tt (1.8 V, 27 C), ss_hot (1.71 V,
85 C, resistors and capacitors high), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C,
low). The mismatch rows draw 30 fixed-seed samples at tt and ss_hot. The noise figure is referred
to a source at 290 K at every corner.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| Gain at 500 MHz, pins to mixer load | at least 13 dB | 20.5 dB | 19.4 dB | ff_cold |
| Lower -3 dB edge | at most 100 MHz | 3.0 MHz | 3.9 MHz | ff_cold |
| Upper -3 dB edge | at least 1000 MHz | 1368 MHz | 1131 MHz | ss_hot |
| S11, 100 MHz to 1 GHz | at most -9 dB | -10.46 dB | -10.46 dB | tt |
| Noise figure at 500 MHz | at most 4.5 dB | 3.88 dB | 4.31 dB | ss_hot |
| IIP3, 300 and 310 MHz | at least -8 dBm | 0.05 dBm | -2.4 dBm | ss_hot |
| Fundamental slope, per 5 dB step | 0.7 to 1.3 | 0.99 | 0.97 | ss_cold |
| IM3 slope, per 5 dB step | 2.7 to 3.3 | 2.96 to 3.00 | 3.17 | ss_hot |
| Pair loop gain | at most 0.75 | 0.18 | 0.18 | tt |
| Kick decay, with source and input open | at most 20 ns | 0.41 ns | 0.56 ns | ss_hot |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 21.4 | 20.9 | ss_hot |
| abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.69 | 0.72 | ss_hot |
| Start-up after 90 % of a 1 us or 50 us ramp | at most 2 us | 0.32 us | 0.46 us | ss_cold |
| Power | at most 15 mW at tt | 12.1 mW | | |
| Transient gain of the whole circuit from a supply ramp | at least 13 dB | 20.5 dB | 19.3 dB | ff_cold |
| Gain over 30 mismatch samples | at least 13 dB | | 20.0 dB | tt |
| S11 over 30 mismatch samples | at most -9 dB | | -10.28 dB | tt |
| Model gain against the transistors | at most 0.5 dB | 0.017 dB | 0.021 dB | ff_cold |
| Stretch: noise figure at tt | 3 dB | 3.88 dB, missed | | |
| Stretch: S11 | -12 dB | -10.46 dB, missed | | |

The project adds rows of its own from the plan's budgets, all met on the extracted core:

| Row | Limit | Worst | Worst at |
|---|---|---|---|
| Noise figure with the drawn gate resistance (`noise_gate`) | at most 4.5 dB | 4.40 dB | ss_hot |
| Differential input resistance at 500 MHz | 75 to 135 Ohm | 76.5 Ohm | ff_cold |
| S11, the budget that leaves 1 dB for extraction | at most -10 dB | -10.46 dB | tt |
| Parallel input resistance of the fitted model at 500 MHz | 75 to 135 Ohm | 82.2 Ohm | ff_cold |
| Least pair current at -25 dBm per tone, over its bias | at least 0.33 | 0.39 | ss_cold |
| M1 above saturation | at least 0.05 V | 0.116 V | ss_hot |
| M1c above saturation | at least 0.25 V | 0.377 V | ss_hot |
| Pair and sinks above saturation | at least 0.05 V | 0.077 V | ss_cold |

The kit's MOS models carry no gate resistance and the extraction adds none, so the `noise_gate`
bench adds each driven gate's drawn resistance (about 6 Ohm on M1 at tt, with 4 um fingers
contacted at both ends) from the corner's poly and contact parameters. `make crossings` runs the
shortest benches at the crossings of the specification's ranges that the corners leave out, and
writes `runs/crossings.md`. At ff, 85 C and 1.71 V with low resistors the noise figure is over
the limit (4.57 dB, 4.65 dB with the gate resistance), which `signoff/pending` lists. The same
point at ss is no longer a crossing: it is the locked corner `ss_hot_low`. The noise attempts are
recorded in `runs/noise_attempts.md`.

The `noise` and `noise_gate` benches also run .noise at 100 MHz and at 1 GHz, each with its own
split (`nf_100mhz_db`, `nf_1ghz_db` and `share_<group>_100mhz`, `share_<group>_1ghz`, and the
`nf_gate_` versions), and sweep the band from 100 MHz to 1 GHz at 20 points a decade with both
ends for the worst noise figure against 290 K (`nf_band_db`, at `nf_band_mhz`). The project rows
`nf_band` and `nf_gate_band` hold it to 4.5 dB at every corner. The figure rises towards the
band's low end: on the extracted core it reads 4.70 dB at 100 MHz at tt (4.76 dB with the gate
resistance) and 5.55 dB at `ss_hot_low` (5.60 dB), so both rows are missed.

![Gain and S11](doc/img/response.png)

S11 was first read at 955 MHz in place of 1 GHz, because ngspice's `meas` left out the sweep's
end point; `doc/failures.rst` has the fix. The curves of noise, two-tone output and start-up are
in the datasheet.

The drawn core is 97.8 by 172.6 um (0.017 mm^2). `signoff run signoff/lna_core.toml` reports
zero DRC errors in KLayout's and Magic's rules, an LVS match, and the gain row at every corner on
the extracted core (19.4 dB at ff_cold).

![Layout of the core](doc/img/lna_core_layout.png)

## Set-up and use

The ports, operating conditions and connection are in `doc/datasheet.rst`.

You need the chip machine's tools: ngspice 45, Magic and netgen, OpenVAF, the SKY130 kit (sky130A under
`$PDK_ROOT`), GNU make, Python 3 with numpy, matplotlib, pytest and gdstk, and `signoff`, the
project's sign-off tool, which is installed on the machine. `.ci/run` installs the Python packages
and checks the rest.

Run the main job, which builds the transistor tables, prints the sizing analysis, draws the core
and runs every bench of the transistors at the typical corner on the extracted core (the model's
bench, which takes minutes, runs in `make test`):

    make sim

Pass the tests, which build everything from source (the layout too, with `make gds`), run the unit
tests and then `signoff run` on every configuration in `signoff/` (`lna.toml` and `lna_core.toml`):

    make test

`make blocks` runs every block testbench in `benches/blocks/` by hand at the five corners, `make
crossings` runs the shortest benches at the crossings, and `make plots` redraws the curves and the
layout picture. `make model-records` runs the long records on the Verilog-A model at every corner
(gain, S11 and noise figure from 10 MHz to 3 GHz, IIP3 across the band and the 1 dB compression
point) and writes them to `runs/model/`, and `make model-spots` checks one spot of each against
the extracted transistors at tt (`runs/model/spots.md`).

`signoff` prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, and SIGNOFF FAIL or ERROR stops the build.
While designing, `signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One subcircuit a block: `lna_core`, `cgm_bias`, `gate_replica`, `sf_buffer`, and `lna_top.spice` with `lna_open` and `lna_top` |
| `benches/` | The ngspice testbenches of the sign-off, the measurement blocks that they include (`ac_sweep.spice`, `noise_figure.spice`, `loop_probe.spice`) and their post steps; `benches/blocks/` holds the block testbenches |
| `design/` | gm/ID and fT tables (`gmid.py`), gamma and alpha fits (`noise_fit.py`), the half-circuit model and the sizing analysis |
| `layout/` | The core's gdstk script (`lna_core.py`) with its transistor rows (`mos_rows.py`) and MIM arrays and resistor strips (`passives.py`) |
| `model/` | The Verilog-A model (`lna.va`), its fit (`fit.py`), the block decks that the fit reads, and the long records on the model (`records.py`) |
| `runs/` | Recorded runs: the noise attempts, the crossings and the long records on the model (`runs/model/`) |
| `measure/` | Measurement code of the post steps |
| `signoff/` | The locked limits, the project's configuration and the pending list |
| `tests/` | Unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design note, block notes, design review, design failures and plots |
