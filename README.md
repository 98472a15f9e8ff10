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
            │     └─────── gate_replica ◄── vbp ────────────┘      │
            └──────────────────────────────────────────────────────┘
```

This is the first cut: every block is transistors, simulated as a schematic with estimated wire
loads. The layout of the core, its extraction and the Verilog-A model come next, so no row is yet
met after extraction. What is not met or not built yet is listed in `signoff/pending`.

## Results

Every figure below comes from `signoff run signoff/lna.toml` on the schematic (no layout is
extracted yet), over the corners tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, resistors and
capacitors high), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C, low). The
mismatch rows draw 30 fixed-seed samples at tt and ss_hot.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| Gain at 500 MHz, pins to mixer load | at least 13 dB | 19.6 dB | 19.1 dB | ff_cold |
| Lower -3 dB edge | at most 100 MHz | 2.8 MHz | 3.7 MHz | ff_cold |
| Upper -3 dB edge | at least 1000 MHz | 1619 MHz | 1340 MHz | ss_hot |
| S11, 100 MHz to 1 GHz | at most -9 dB | -12.3 dB | -11.9 dB | ss_hot |
| Noise figure at 500 MHz | at most 4.5 dB | 3.95 dB | 4.08 dB | ff_cold |
| IIP3, 300 and 310 MHz | at least -8 dBm | 0.34 dBm | -2.4 dBm | ss_hot |
| Fundamental slope, per 5 dB step | 0.7 to 1.3 | 0.99 | 0.98 | ss_cold |
| IM3 slope, per 5 dB step | 2.7 to 3.3 | 2.95 to 2.99 | 3.14 | ss_hot |
| Pair loop gain | at most 0.75 | 0.19 | 0.19 | ff_cold |
| Kick decay, with source and input open | at most 20 ns | 0.30 ns | 0.40 ns | ss_hot |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 19.0 | 18.9 | ff_cold |
| abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.61 | 0.63 | ss_cold |
| Start-up after 90 % of a 1 us or 50 us ramp | at most 2 us | 0.38 us | 0.52 us | ss_cold |
| Power | at most 15 mW at tt | 10.7 mW | | |
| Transient gain of the whole circuit from a supply ramp | at least 13 dB | 19.5 dB | 19.1 dB | ff_cold |
| Gain over 30 mismatch samples | at least 13 dB | 19.3 dB | 19.3 dB | tt |
| S11 over 30 mismatch samples | at most -9 dB | | -11.7 dB | ss_hot |
| Model gain against the transistors | at most 0.5 dB | not built | | |
| Stretch: noise figure at tt | 3 dB | 3.95 dB, missed | | |
| Stretch: S11 | -12 dB | -12.3 dB | -11.9 dB, missed | ss_hot |

The project adds rows of its own from the plan's budgets: differential input resistance at
500 MHz between 75 and 135 Ohm (79 to 100 Ohm), S11 at most -10 dB (-11.9 dB), the pair's least
current at -25 dBm per tone at least a third of its bias (0.36 at ss_cold), and the drain-source
voltage above saturation of M1 (at least 0.05 V, 0.098 V at ss_hot), M1c (at least 0.25 V,
0.39 V), the pair and the sinks (at least 0.05 V, 0.13 V at ss_cold). The gain and
S11 curves at the four corners are in `doc/img/response.png`, drawn by `doc/plots.py` from
`signoff sim signoff/lna.toml ac` runs (`make plots`).

![Gain and S11](doc/img/response.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | RF input, AC-coupled off chip; the pins sit near 0.35 V |
| `outp`, `outn` | out | To the mixer input, about 0.9 V DC |
| `vdd` | supply | 1.71 to 1.89 V |
| `vss` | ground | |

## Set-up and use

You need the chip machine's tools: ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), GNU
make, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool,
which is installed on the machine. `.ci/run` installs the Python packages and checks the rest.

Run the main job, which builds the transistor tables, prints the sizing analysis and runs every
bench at the typical corner:

    make sim

Pass the tests, which build everything from source, run the unit tests and then `signoff run` on
every configuration in `signoff/`:

    make test

`make blocks` runs every block testbench in `benches/blocks/` by hand at the four corners, and
`make plots` redraws the datasheet's curves.

`signoff` prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, and SIGNOFF FAIL or ERROR stops the build.
While designing, `signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One subcircuit a block: `lna_core`, `cgm_bias`, `gate_replica`, `sf_buffer`, and `lna_top.spice` with `lna_open` and `lna_top` |
| `benches/` | The ngspice testbenches of the sign-off, the measurement blocks that they include (`ac_sweep.spice`, `noise_figure.spice`, `loop_probe.spice`) and their post steps; `benches/blocks/` holds the block testbenches |
| `design/` | gm/ID and fT tables (`gmid.py`), gamma and alpha fits (`noise_fit.py`), the half-circuit model and the sizing analysis |
| `measure/` | Measurement code of the post steps |
| `signoff/` | The locked limits, the project's configuration and the pending list |
| `tests/` | Unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Design note, block notes, design review, design failures and plots |
