# cotwin-cg-lna

A fully differential, inductorless common-gate low-noise amplifier for 100 MHz to 1 GHz on SKY130,
for the front end of a multi-standard receiver. It takes a 100 Ohm differential source and drives
a mixer input (500 fF per side and 20 kOhm differential) through source followers. Its input match
and noise come from multiple feedback: each input drives the opposite common-gate transistor's gate
through a MIM capacitor (negative feedback), and a cross-coupled NMOS pair at the outputs and
cross-coupled NMOS sinks at the inputs add partial positive feedback, whose loop gain stays near
0.2. The cross-coupled sinks cancel part of the common-gate device's channel noise. Every current
is mirrored from a constant-gm bias, so each gm tracks the res_high_po loads. A `low_gain` pin
takes the core about 11 dB down for strong blockers, with the input still matched at 500 MHz.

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
Verilog-A model (`model/lna.va`) is fitted at every corner to the extracted transistors and
checked against them at points that its fit leaves out. What is not met is listed in
`signoff/pending`.

The datasheet, `doc/datasheet.rst`, tells you how to integrate the LNA (DC levels, supply
rejection, decoupling, ESD, pins and the large-signal match) and use its model, and holds its
curves.

## Results

Every figure below comes from `signoff run signoff/lna.toml` in this revision, with `lna_core`
extracted from its layout and the other blocks as schematics, over the corners tt (1.8 V, 27 C),
ss_hot (1.71 V, 85 C, resistors and capacitors high), ss_cold (1.71 V, -40 C, high), ff_cold
(1.89 V, -40 C, low) and ss_hot_low (1.71 V, 85 C, low). The mismatch rows draw 30 fixed-seed
samples at tt and ss_hot, and the project's match rows draw them at ff_cold. The noise figure is
referred to a source at 290 K at every corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|---|
| Gain at 500 MHz, pins to mixer load (dB) | at least 13 | 19.45 | 19.76 | 19.65 | 18.41 | 18.70 |
| Lower -3 dB edge (MHz) | at most 100 | 1.5 | 1.2 | 1.2 | 1.9 | 1.9 |
| Upper -3 dB edge (MHz) | at least 1000 | 1305 | 1090 | 1158 | 1606 | 1467 |
| S11, 100 MHz to 1 GHz (dB) | at most -9 | -10.46 | -10.35 | -10.40 | -10.57 | -10.68 |
| Noise figure at 500 MHz (dB) | at most 4.5 | 3.73 | 4.26 | 3.14 | 3.21 | 4.39 |
| IIP3, 300 and 310 MHz, worst level (dBm) | at least -8 | 0.30 | -2.38 | -0.79 | 1.29 | -1.70 |
| Fundamental slope, per 5 dB step | 0.7 to 1.3 | 0.98 to 0.99 | 0.98 to 0.99 | 0.97 to 0.99 | 0.98 to 1.00 | 0.98 to 0.99 |
| IM3 slope, per 5 dB step | 2.7 to 3.3 | 2.92 to 2.97 | 2.99 to 3.16 | 2.76 to 2.87 | 2.91 to 2.92 | 2.98 to 3.08 |
| Pair loop gain | at most 0.75 | 0.18 | 0.18 | 0.18 | 0.17 | 0.17 |
| Kick decay, with source and input open (ns) | at most 20 | 0.46 | 0.61 | 0.56 | 0.34 | 0.36 |
| Rollett K, 10 MHz to 10 GHz | at least 1 | 21.8 | 20.8 | 21.6 | 22.9 | 23.6 |
| abs(Delta), 10 MHz to 10 GHz | at most 1 | 0.71 | 0.74 | 0.73 | 0.67 | 0.71 |
| Start-up after 90 % of a 1 us or 50 us ramp (us) | at most 2 | 0.62 | 0.80 | 0.87 | 0.49 | 0.55 |
| Power (mW) | at most 15 at tt | 11.45 | | | | |
| Transient gain of the whole circuit from a supply ramp (dB) | at least 13 | 19.38 | 19.68 | 19.54 | 18.17 | 18.64 |
| Model gain against the transistors (dB) | at most 0.5 | 0.016 | 0.004 | 0.008 | 0.022 | 0.020 |

These rows are in high gain (`low_gain` low). Over 30 mismatch samples the gain is at least
19.05 dB and S11 at most -10.14 dB (tt and ss_hot, limits 13 and -9 dB). The stretch rows are
missed: the noise figure at tt is 3.73 dB against 3 dB, and the worst S11 is -10.35 dB against
-12 dB.

The project adds rows of its own from the plan's budgets:

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| Noise figure at 500 MHz with the drawn gate and bus resistance (`nf_gate_resistance`) | at most 4.5 dB | 3.81 dB | 4.47 dB | ss_hot_low |
| Worst noise figure from 100 MHz to 1 GHz (`nf_band`) | at most 4.5 dB | 4.26 dB | 4.83 dB, missed | ss_hot_low |
| The same with the drawn gate and bus resistance (`nf_gate_band`) | at most 4.5 dB | 4.33 dB | 4.92 dB, missed | ss_hot |
| Differential input resistance at 500 MHz | 75 to 135 Ohm | 85.3 Ohm | 78.7 Ohm | ff_cold |
| The same over 30 mismatch samples | 75 to 135 Ohm | | 75.9 Ohm | ff_cold |
| S11 over 30 mismatch samples | at most -9 dB | | -10.35 dB | ff_cold |
| S11, the budget that leaves 1 dB for extraction | at most -10 dB | -10.46 dB | -10.35 dB | ss_hot |
| Parallel input resistance of the fitted model at 500 MHz, from its own AC run | 75 to 135 Ohm | 95.0 Ohm | 85.1 Ohm | ff_cold |
| Largest gain from vdd to the differential output, 1 MHz to 1 GHz (`supply_rejection`) | at most -40 dB | -64.4 dB | -63.4 dB | ss_cold |
| The same over 30 mismatch samples (`supply_rejection_mismatch`) | at most -40 dB | | -46.7 dB | tt |
| Model against transistors: gain from the source at 100 MHz, held out | at most 0.5 dB | 0.018 dB | 0.020 dB | ss_hot_low |
| The same at 1 GHz | at most 0.5 dB | 0.027 dB | 0.097 dB | ss_hot |
| Model against transistors: S11 at 100 MHz, held out | at most 1 dB | 0.07 dB | 0.20 dB | ss_cold |
| The same at 1 GHz | at most 1 dB | 0.11 dB | 0.12 dB | ss_hot_low |
| Model against transistors: IIP3 at 900 and 910 MHz, held out (`model_iip3_900mhz`) | at most 0.5 dB | 0.09 dB | 0.51 dB, missed | ff_cold |
| Model against transistors: gain from the source at -14 dBm, 500 MHz, held out | at most 0.5 dB | 0.12 dB | 0.22 dB | ss_hot |
| Model against transistors: pins at -4 dBm, 500 MHz | at most 0.5 dB | 0.00 dB | 0.14 dB | ff_cold |
| Pair loop gain at 500 MHz, positive for positive feedback (`pair_loop_sign`) | at least 0.05 | 0.153 | 0.144 | ss_cold |
| Least pair current at -25 dBm per tone, over its bias | at least 0.33 | 0.61 | 0.44 | ss_cold |
| M1 above saturation, least over the -25 dBm two-tone run (`margin_m1`) | at least 0.1 V | 0.243 V | 0.025 V, missed | ss_hot_low |
| M1c, the same (`margin_m1c`) | at least 0.1 V | 0.127 V | 0.040 V, missed | ss_hot |
| The pair, the same (`margin_pair`) | at least 30 mV | 30.4 mV | 4.2 mV, missed | ss_cold |
| The sinks, the same (`margin_sinks`) | at least 30 mV | 86 mV | 54 mV | ss_cold |
| Input P1dB at 500 MHz (`input_p1db`) | at least -12 dBm | -12.80 dBm | -15.13 dBm, missed | ss_cold |
| M1 above saturation at the operating point | at least 0.05 V | 0.307 V | 0.074 V | ss_hot_low |
| M1c above saturation at the operating point | at least 0.25 V | 0.411 V | 0.335 V | ss_hot_low |
| Pair and sinks above saturation at the operating point | at least 0.05 V | 0.124 V | 0.093 V | ss_cold |

The `noise` and `noise_gate` benches run .noise at 500 MHz, at 100 MHz and at 1 GHz, each with
its own split, and sweep the band at 20 points a decade with both ends for the worst figure. On the
extracted core the noise figure reads, in dB at 100 MHz, 500 MHz and 1 GHz:

| Corner | Without wire resistance | With gate and bus resistance |
|---|---|---|
| tt | 4.26, 3.73, 4.11 | 4.33, 3.81, 4.20 |
| ss_hot | 4.57, 4.26, 4.81 | 4.67, 4.37, 4.92 |
| ss_cold | 3.69, 3.14, 3.51 | 3.76, 3.22, 3.59 |
| ff_cold | 4.05, 3.21, 3.42 | 4.10, 3.27, 3.49 |
| ss_hot_low | 4.83, 4.39, 4.80 | 4.89, 4.47, 4.88 |

The specification's row at 500 MHz is met at every corner. The band's rows are missed at
ss_hot and ss_hot_low, where M1's flicker noise at 100 MHz and the buffer's noise at 1 GHz push
the figure over 4.5 dB, and `signoff/pending` lists them. The gain step's switches, off in high
gain, cost 0.03 to 0.06 dB at 500 MHz against the core before them (`runs/gain_step_attempts.md`),
and more at 1 GHz, where the output shunt's junctions lower the band edge. The attempts are recorded in
`runs/noise_attempts.md`.

The kit's MOS models carry no gate resistance and the extraction holds no wire resistance, so the
`noise_gate` bench adds each driven gate's drawn resistance (about 6 Ohm on M1 at tt, with 4 um
fingers contacted at both ends) from the corner's poly and contact parameters, and the resistance
of the input and output buses, solved from the drawn metal at the corner's sheet and via
resistance (0.4 to 0.7 Ohm a side on the input buses, which are strapped on met3 and met4).
`make crossings` runs the shortest benches and the two-tone bench, with their low-gain rows, at
five crossings of the specification's ranges that the corners leave out: ss, -40 C and 1.71 V with low
passives; ff, 85 C and 1.71 V with low and with high passives; ff, 85 C and 1.89 V with high
passives; and tt, -40 C and 1.89 V with high passives. It writes `runs/crossings.md`. In its last
run every row of the specification held at every crossing, the IM3 slope at ff, 85 C and high
passives included (3.18 at 1.71 V, 3.10 at 1.89 V). The project's rows that the corners miss miss
there too: the band's noise rows at ff and 85 C (4.85 dB, 4.96 dB with the gate and bus
resistance), the stack's margins, and low gain's noise figure, IIP3 and IM3 slopes.

### Strong signals

The input stack holds the specification's two-tone levels with every IIP3 and slope row met, but
at the hot corners it is short of the plan's headroom at the -25 dBm trough, and the pair reaches
the edge of saturation there and at ss_cold. The `twotone` bench reads each device's least
margin over that run from probe transistors on the core's nodes, and the `compression` bench
reads the input P1dB from a 500 MHz tone stepped from -30 to -10 dBm with every level settled.
`python3 design/analysis.py --stack` prints the stack's levels and drops at every corner. Between
the pin and the core output the stack is about 0.1 V short at ss_hot, and the only reserve is
the loads' drop and the output swing, which the noise figure at `ss_hot_low` cannot spare: each dB
of gain taken costs about 0.17 dB there. The three recorded attempts are in
`runs/headroom_attempts.md`, and the margin and compression rows that they leave missed are in
`signoff/pending`.

### Gain step

With `low_gain` high the core shorts M1's gates across, stops the pair's positive feedback, and
switches in a 2 x 100 Ohm shunt at the pins and a 2 x 180 Ohm shunt across the core outputs.
Every switch joins a p net to its n twin, so no DC level moves and the supply current is the same
in both modes. `python3 design/analysis.py` sizes the mode on the half circuit, `gain_step`
sweeps both modes, `compression` steps a tone in both, `mode` toggles the pin during a 500 MHz
tone, and the other rows rerun the high-gain benches with `lg = 1`.

| Low-gain row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|---|
| Step at 500 MHz (dB) | 10 to 14 | 11.81 | 11.26 | 10.26 | 11.80 | 10.68 |
| Upper -3 dB edge (MHz) | at least 1000 | 3281 | 2741 | 2636 | 3865 | 3307 |
| S11, 100 MHz to 1 GHz (dB) | at most -9 | -8.01 | -7.59 | -8.27 | -7.97 | -8.39 |
| Noise figure at 500 MHz (dB) | at most 10 | 10.20 | 10.61 | 8.65 | 9.80 | 10.64 |
| IIP3, -33 to -23 dBm per tone, worst level (dBm) | at least 5 | 10.52 | 6.82 | 2.16 | 8.31 | 4.42 |
| IM3 slopes | 2.7 to 3.3 | 2.46, 2.89 | 3.61, 3.44 | 3.08, 3.13 | 2.80, 2.91 | 1.97, 2.25 |
| P1dB less high gain's (dB) | at least 6 | 4.70 | 5.93 | 4.05 | 4.61 | 6.46 |
| Settling after the pin rises / falls (ns) | at most 100 | 68 / 6 | 102 / 2 | 54 / 28 | 30 / 2 | 56 / 2 |

The step, the band, the current, the stack's saturation at -23 dBm and the stability rows hold at
every corner. The rest miss and stay in `signoff/pending` after the attempts recorded in
`runs/gain_step_attempts.md`. With the gates shorted, C1 hangs from each pin and costs S11 at
1 GHz; the pair and the sinks leave saturation before M1 clips; the core keeps about 8 dB of gain,
so the noise figure is near 10 dB; and at ss_cold the IIP3 falls to about 2.5 dBm, for a cause not
isolated yet. The planted fault `step_switch_side`, the P switches driven from the
inverter's input, turns the step to -11.6 dB and fails row `gain_step`.

### The model

The model's fit leaves out the points at 100 MHz and 1 GHz, the tones at 900 and 910 MHz and a
single tone at -14 dBm (-12 dBm in low gain), and the `model` and `model_ac` benches hold the model
to the transistors there in both modes. The mode is a parameter: one card holds both modes'
values, and the deck's `lg` picks one. Its input follows the transistors' admittance across the
band, and its input conductance and gain fall with the pins' mean square as the bias follows a
strong tone. In high gain every agreement row holds but the held-out IIP3 at 900 MHz at ff_cold
(0.51 dB), because the transistors' IIP3 does not move monotonically with frequency
(`runs/model_attempts.md`). In low gain the held-out IIP3 misses by 1.3 to 3.6 dB, and at ss_cold
the held-out gain at 1 GHz and S11 at 100 MHz miss too. A second model fault, `model_cin_half`,
drops the half-circuit factor on the input capacitance, and only the held-out S11 at 1 GHz
catches it.

![Gain and S11](doc/img/response.png)

S11 was first read at 955 MHz in place of 1 GHz, because ngspice's `meas` left out the sweep's
end point; `doc/failures.rst` has the fix. The curves of noise, two-tone output and start-up are
in the datasheet.

The drawn core is 97.8 by 273.2 um (0.027 mm^2). `signoff run signoff/lna_core.toml` reports
zero DRC errors in KLayout's and Magic's rules, an LVS match, the gain row at every corner on
the extracted core (18.41 dB at ff_cold), and LVS catching a C1 unit drawn on the wrong side.

![Layout of the core](doc/img/lna_core_layout.png)

## Set-up and use

The ports, operating conditions and connection are in `doc/datasheet.rst`.

You need the chip machine's tools: ngspice 45, Magic and netgen, OpenVAF, the SKY130 kit (sky130A under
`$PDK_ROOT`), GNU make, Python 3 with numpy, matplotlib, pytest and gdstk, and `signoff`, the
project's sign-off tool, which is installed on the machine. `.ci/run` installs the Python packages
and checks the rest.

Run the main job, which builds the transistor tables, prints the sizing analysis, draws the core
and runs every bench of the transistors at the typical corner on the extracted core (the model and
compression benches, which take minutes, run in `make test`):

    make sim

A row missed at tt, such as low gain's S11, is printed and passes `make sim` with a note,
because `make test` judges every row against `signoff/pending`. A row that gives no value stops it.

Pass the tests, which build everything from source (the layout too, with `make gds`), run the unit
tests and then `signoff run` on every configuration in `signoff/` (`lna.toml` and `lna_core.toml`):

    make test

`make blocks` runs every block testbench in `benches/blocks/` by hand at the five corners, `make
crossings` runs the shortest benches at the crossings, and `make plots` redraws the curves and the
layout picture. `make model-records` runs the long records on the Verilog-A model at every corner
(gain, S11 and noise figure from 10 MHz to 3 GHz, IIP3 across the band and the 1 dB compression
point) and writes them to `runs/model/`, and `make model-spots` checks one spot of each against
the extracted transistors at every corner (`runs/model/spots.md`). `python3 doc/pin_table.py`
writes the datasheet's pin table, `doc/pins.rst`, from the drawn core.

`signoff` prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, and SIGNOFF FAIL or ERROR stops the build.
While designing, `signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One subcircuit a block: `lna_core`, `cgm_bias`, `gate_replica`, `sf_buffer`, and `lna_top.spice` with `lna_open`, the pair's drive route `pair_route` and `lna_top` |
| `benches/` | The ngspice testbenches of the sign-off, the measurement blocks that they include (`ac_sweep.spice`, `noise_figure.spice`, `loop_probe.spice`, `stack_probes.spice`) and their post steps; `benches/blocks/` holds the block testbenches |
| `design/` | gm/ID and fT tables (`gmid.py`), gamma and alpha fits (`noise_fit.py`), the half-circuit model, the sizing analysis and the input stack at the five corners (`stack.py`) |
| `layout/` | The core's gdstk script (`lna_core.py`) with its transistor rows (`mos_rows.py`) and MIM arrays and resistor strips (`passives.py`) |
| `model/` | The Verilog-A model (`lna.va`), its fit (`fit.py`), the block decks that the fit reads, and the long records on the model (`records.py`) |
| `runs/` | Recorded runs: the noise, headroom and model attempts, the crossings and the long records on the model (`runs/model/`) |
| `measure/` | Measurement code of the post steps |
| `signoff/` | The locked limits, the project's configuration and the pending list |
| `tests/` | Unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design note, block notes, design review, design failures, plots and the pin table's generator |
