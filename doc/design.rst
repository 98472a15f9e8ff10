Design of the LNA core
======================

The core is the multiple-feedback common-gate stage of the dissertation *Linearity and Noise
Improvement Techniques Employing Low Power in Analog and RF Circuits and Systems* (E. A. Sobhy,
Texas A&M University, 2012), section 3. Each input pin is the source of a common-gate device M1,
cascoded by M1c and loaded by RL. Three feedbacks shape the input:

* C1 couples each pin to the opposite M1's gate (negative feedback, A_NEG).
* The pair M2 pulls current from each pin, with its gate coupled from the opposite output through
  C3 and divided down by a shunt MIM capacitor (positive feedback, A_POS).
* The sinks M3 carry the rest of M1's current, with their gates coupled from the opposite pin
  through C2 (positive feedback, B_POS). They also cancel part of M1's channel noise.

This note gives the equations that the sizes come from, the chosen point, and the analysis beside
the simulated figures.

Equations
---------

Per side, with Rs = 50 Ohm, the input conductance is

.. math::

   G_{in} = g_{m1} (1 + A_{NEG}) (1 - A_{POS} - B_{POS}),

   A_{NEG} = \frac{C_1 - C_{gs1} - k C_{gd1}}{C_1 + C_{gs1} + C_{gd1} + C_{par}}, \quad
   A_{POS} = a_3 \, g_{m2,eff} R_L, \quad
   B_{POS} = \frac{a_2 \, g_{m3,eff}}{g_{m1} (1 + A_{NEG})}

where a_2 and a_3 are the capacitive dividers at the sinks' and the pair's gates, k is the gain from
the pin to M1's drain (about 1.5 with the cascode), and g_m,eff = g_m / (1 + (g_m + g_mb) R) is the
transconductance of a degenerated finger. The core gain is g_m1 (1 + A_NEG) R_L, which at match is
R_L / (R_s (1 - A_POS - B_POS)).

The noise factor and the loop gain are not written in closed form. ``design/halfcircuit.py`` solves
the differential-mode half circuit, in which every element that crosses to the other side sees
the negative of its node, with each device's capacitances, output conductance and body effect, the
degeneration resistors, the gate-bias resistors, and the buffer's noise at the output. Each noise
source is injected in turn, and its output power over that of the source resistor is its share of
the noise factor. The pair's loop gain is found by opening the loop at the far end of C3, as the
``loop`` bench does, with the load of the gate side left on the output. ``tests/test_halfcircuit.py``
checks the model against the plain common-gate stage (F = 1 + gamma/alpha + 4 Rs/RL at match),
the closed form of the input conductance, and the closed form of the pair's loop gain.

Device data
-----------

``make tables`` sweeps nfet_01v8 and pfet_01v8 in ngspice at 0.16, 0.2, 0.35, 0.7, 1.5 and 3 um,
inside the kit's length bins, with 8 um fingers inside the widest width bin, and writes gm/ID,
fT, gm/gds and the capacitances per um. It then fits gamma and alpha from single-device ``.noise``
runs at 500 MHz. The short nfets have a flicker corner between 54 and 239 MHz, so at 500 MHz
their drain noise is up to 1.5 times the white part; the analysis uses the total at 500 MHz.

Because ngspice picks the model bin from the total width, not the finger width, a device has
more than one finger only where its fingers are 8 um wide, which keeps both widths in one bin.

Chosen point
------------

======================= ============================================ =============================================
Device                  Size                                         Reason
======================= ============================================ =============================================
M1                      28 fingers, 4/0.16 um                        gm 15 mS at 1.16 mA; 4 um fingers keep the
                                                                     drawn gate resistance near 6 Ohm
M1c                     14 fingers, 8/0.16 um                        low Vgs, so M1 keeps its margin at 85 C, low R
RL                      two strips of 5.73/12.28 um, 384 Ohm         core gain 21 dB with 0.45 V of drop
C1                      six 12 um MIM units, 1.8 pF                  A_NEG 0.85 against 0.3 pF at M1's gate, the off
                                                                     gate switch included
M2                      8 degenerated N-unit fingers                 pair keeps a third of its current at -25 dBm
C3, shunt               two 5.2 um over two 3 um units, 0.11 over    A_POS near 0.27 with 2.86 kOhm a finger; the
                        0.04 pF, 0.07 pF with the drawn wiring       shunt is sized against the extracted core
M3                      9 degenerated N-unit fingers                 B_POS 0.07; fewer fingers hold the match
C2                      six 11 um units, 1.5 pF                      passes 0.94 of the opposite pin
RG, R3, RB2             two, two and six 40 kOhm strips              high-pass corners near 1 to 3 MHz, and little
                                                                     noise at 100 MHz
======================= ============================================ =============================================

The N unit is one nfet finger of 8/0.2 um with 2.86 kOhm of res_high_po in its source, made in
``cgm_bias`` and copied by every finger of the pair and the sinks through ``vbn``. At l = 0.2 um
the fingers at the pins carry about 90 % of the unit's current (68 uA at tt), because their drains
sit lower. The degeneration (gm R near 2.6 at the pins) brings the noise of the pair and the sinks
close to that of their resistors. A sink's noise current is then close to 4kT I/V_R, where V_R is
the drop on its resistor, so the noise of every current that M1 returns to ground falls as that
drop rises. The drop is 0.19 V at tt, twice the first design's, and the pins sit 0.12 V higher
to carry it. The gate-bias replica is two fingers of M1 fed from a local P
mirror at a low current density, above a resistor that sets the pins near 0.43 V at tt. ``vcas``
hangs 0.07 to 0.09 V below the supply from a resistor that carries an N-unit copy, because M1c's
Vgs is about 0.9 V and no P source would saturate above ``vcas`` at 1.71 V. A fixed drop leaves
M1c's share of the stack to its threshold: at fast transistors and 85 C its Vgs is about 75 mV
lower than at ss_hot, and with high passives M1c left saturation at the -25 dBm trough. A
threshold sink on ``vcas`` mends this: 32 short fingers in weak inversion whose gate sits on two
P-unit copies in a resistor, a level with no threshold in it. They carry 17 uA at ss_hot, four
times as much at fast transistors and 85 C, where they pull ``vcas`` 53 mV lower, and almost
nothing cold (``gate_replica_op.sp``'s ``sink_ua``). Over 30 mismatch samples of the bias and
replica at ss_hot (an ngspice operating point with the kit's mismatch on, seeds 1 to 30),
``vcas`` spreads by 8.0 mV rms against 2.6 mV without the sink, and ``vcas`` less ``vg1`` by
27 mV against 24 mV.

The analysis's sweep (``python3 design/analysis.py --sweep``) shows the trade-off that fixed C3:
a stronger pair lowers the noise figure by a few hundredths of a dB but lags behind the output
pole, which looks like capacitance at the pins and costs S11 at 1 GHz (-12.2 dB at A_POS 0.26,
-10.7 dB at 0.37).

Block testbenches
-----------------

Each block was first run on a testbench of its own in ``benches/blocks/``, with the bias block
feeding it and its next stage's input as the load. ``benches/blocks/run_corners.sh`` runs them by
hand at the five corners, with the corner headers written as the sign-off tool writes them (the
kit's section of the process, with the passive corner swapped in). The core and replica figures
below are from ``lna_core_ac.sp`` and ``gate_replica_op.sp`` run by that script; the bias and buffer figures are in ``doc/blocks_bias_buffer.rst``.

=================================== ======== ======== ======== ======== ==========
Figure                              tt       ss_hot   ss_cold  ff_cold  ss_hot_low
=================================== ======== ======== ======== ======== ==========
Core gain at 500 MHz, 60 fF (dB)    21.2     21.3     21.1     20.6     20.2
S11 at 1 GHz, worst in band (dB)    -12.3    -12.0    -12.1    -12.6    -12.7
Pin level (V)                       0.43     0.47     0.32     0.38     0.48
M1 above saturation (V)             0.31     0.13     0.33     0.49     0.07
M1c above saturation (V)            0.41     0.35     0.56     0.50     0.33
Core current, both sides (mA)       2.37     2.32     1.67     2.40     3.23
vg1 (V)                             1.29     1.36     1.22     1.22     1.40
vcas (V)                            1.73     1.62     1.66     1.83     1.62
Threshold sink (uA)                 3.4      17.0     0.0      0.2      19.3
=================================== ======== ======== ======== ======== ==========

Analysis against simulation
---------------------------

The analysis is ``python3 design/analysis.py`` with the typical tables, in high gain, with the
off gate switch's junctions (50 fF a gate) on M1's gates. The simulated figures
are from ``signoff run signoff/lna.toml`` at tt, with the core extracted from its layout; the
noise shares are printed by the ``noise`` bench's post step, which names the extracted devices by
their nets.

=============================== ================ ===============================
Figure at tt                    Analysis         Simulation
=============================== ================ ===============================
Zin at 500 MHz, differential    92.8 - j26.5 Ohm 85.3 - j29.2 Ohm
S11 at 1 GHz                    -12.4 dB         -10.46 dB (worst in band)
Core gain at 500 MHz            20.6 dB          20.9 dB (19.4 dB chain, 1.5 dB buffer loss)
Noise figure                    3.49 dB          3.73 dB
Share of RL                     0.36             0.35
Share of M1                     0.51             0.56
Share of M3 with its resistor   0.15             0.15
Share of M2 with its resistor   0.14             0.14
Share of the buffer             0.07             0.16
Pair loop gain                  0.18             0.18
=============================== ================ ===============================

The extracted input resistance is several Ohm below the schematic's at tt (see the table of the
extracted core against the schematic below), and the analysis's
follows the schematic. The schematic's C3 shunt is two 3 um units, sized so that with the 26 fF
of wiring that the drawn gates of M2 carry it gives the divider of the analysis, and the rest is
the capacitance between the p and n plates of C1 and C2 and the wiring at the pins. The buffer's share is underestimated because the analysis takes the followers' noise from the
tables at one bias and leaves out their output loading. The buffer is the first place to look for
the noise figure's margin after extraction.

Input stack under strong signals
--------------------------------

Five elements share the supply on each side: the sinks' and the pair's degeneration, the pair or
sink itself, M1, M1c and RL. ``python3 design/analysis.py --stack`` runs the schematics at each
corner and prints the levels, the drops and each device's margin above saturation. The drops, in
volts, are:

=================== ======== ======== ======== ======== ==========
Drop                tt       ss_hot   ss_cold  ff_cold  ss_hot_low
=================== ======== ======== ======== ======== ==========
Degeneration        0.200    0.227    0.154    0.169    0.237
Pair and sinks      0.232    0.246    0.170    0.209    0.244
M1                  0.406    0.251    0.407    0.564    0.216
M1c                 0.507    0.465    0.625    0.562    0.467
RL                  0.456    0.521    0.354    0.385    0.546
=================== ======== ======== ======== ======== ==========

The pins sit at the replica's current times Rx1, which grows at the hot corners as the
constant-gm bias raises the current, while M1's drain hangs from ``vcas`` just below the supply.
At ss_hot and ``ss_hot_low`` the stack is short. The same command gives a linear estimate of each
margin at the two-tone trough, and the ``twotone`` bench reads the margins over the -25 dBm run
from probe transistors that copy the extracted core's node voltages (``benches/stack_probes.spice``).
The ``compression`` bench steps a 500 MHz tone from -30 to -10 dBm, holding each level for 700 ns
so that the bias follows, and reads the input P1dB; it then steps the same tone from -30 to
-5 dBm in low gain. On the extracted core
(``signoff run signoff/lna.toml``):

============================================ ======== ======== ======== ======== ==========
Figure                                       tt       ss_hot   ss_cold  ff_cold  ss_hot_low
============================================ ======== ======== ======== ======== ==========
M1 above saturation at -25 dBm (mV)          243      62       273      437      25
M1c above saturation at -25 dBm (mV)         127      40       239      251      101
Pair above saturation at -25 dBm (mV)        30       6.6      4.2      49       8.8
Sinks above saturation at -25 dBm (mV)       86       75       54       91       59
Input P1dB at 500 MHz (dBm)                  -12.80   -13.85   -15.13   -12.36   -12.36
============================================ ======== ======== ======== ======== ==========

The pair leaves saturation first, near -17 dBm at every corner but ff_cold, and M1c follows at the
corners with the most gain. At ss_cold the pair alone sets the 1 dB point. Three attempts to free
the stack are recorded in ``runs/headroom_attempts.md``. A cascode with its body on its source
moves the shortfall from M1 to M1c. Lower loads free the top of the stack, but each dB of gain
they take costs about 0.17 dB of noise figure at ``ss_hot_low``, where the noise rows have less
than 0.1 dB to spare. The stack is therefore left as it was, and the margin and compression rows
that it misses are listed in ``signoff/pending``.

Wire resistance
~~~~~~~~~~~~~~~

The extraction holds capacitance only, so the ``noise_gate`` bench adds the wire resistance of
the input and output buses with the drawn gate resistance. ``measure/bus_resistance.py`` takes the
metal and vias of each bus from the layout script, solves them as a resistor network on
half-micron cells at the corner's sheet and via resistance, and reads the mean drop at the
device taps, which is a third of the end-to-end value for a bus tapped evenly. The resistance then
sits between the port and every device terminal on it. The input buses are strapped on met3 and
met4 from the pin to the rows. Ohms per side, from the bench's log (``signoff run
signoff/lna.toml``):

============ ======== ======== ======== ======== ==========
Bus          tt       ss_hot   ss_cold  ff_cold  ss_hot_low
============ ======== ======== ======== ======== ==========
``inp``      0.43     0.63     0.41     0.27     0.41
``inn``      0.48     0.69     0.45     0.30     0.46
``coutp``    0.64     1.16     0.81     0.30     0.44
``coutn``    0.32     0.65     0.46     0.12     0.16
============ ======== ======== ======== ======== ==========

Before the straps the input buses read 2.6 and 2.8 Ohm at ``ss_hot_low``, and the noise figure
with the gate and bus resistance read 4.47 dB there. With the straps it reads 4.42 dB. The straps
add about 50 fF of wiring to each pin, which costs 0.3 dB of S11 and 0.02 dB of the noise figure
without wire resistance.

Gain step
---------

When ``low_gain`` is high the core takes about 11 dB less gain and holds the match at a lower
input resistance, for a receiver that meets a strong blocker. With the input matched, the pins
swing by half the source's amplitude in either mode, so a step taken at the outputs alone would
leave the input-referred compression where it was. Low gain therefore changes how M1 sees the
pins. Four switches do it, every one across a p net and its n twin, so that no DC level moves
between the modes and neither the fixture's capacitors nor the gates' coupling capacitors have to
recharge.

=============== =============================================== ===============================================
Switch          Across                                          Purpose
=============== =============================================== ===============================================
xsg1, P 100 um  g1p and g1n                                     cancels C1's cross drive, so M1's gate-source
                                                                swing falls from about 1.86 to 1.1 times the pin's
xsg2, N 8 um    g2p and g2n                                     stops the pair's positive feedback; the pair
                                                                keeps its bias current and M1 its current
xssh, N 40 um   2 x 100 Ohm from inp to inn                     matches the input at about 68 Ohm at tt (58 to
                                                                74 Ohm), so the pins swing less
xsout, P 48 um  2 x 180 Ohm from coutp to coutn                 the rest of the step
=============== =============================================== ===============================================

M1's gates sit near 1.3 V, where an nfet_01v8 with its gate at the supply does not turn on, so
its switch and the output's are P devices. Two inverters in the core make ``lgb`` for the P
switches and ``lgi`` for the N ones, and the pin loads one 1 um gate.

The half circuit of ``python3 design/analysis.py`` prints both modes side by side. At tt on the
typical tables it gives a step of 11.8 dB, a low-gain input resistance of 68 Ohm and S11 of
-8.7 dB at 1 GHz, and the level at which M1's signal current would reach its bias current rises
from -14.4 to -8.1 dBm.
The same command with ``--stack`` simulates the stack in both modes at the five corners.

Three limits come from the choice.

* In low gain C1 hangs from each pin to the shorted gates, so the pins carry its whole 1.8 pF
  and S11 at 1 GHz is the worst point of the band. A lower switch resistance helps, because the
  gates then stay quieter against the pins, and 2 x 100 Ohm at the pins is near the best shunt.
* In low gain the pair and the sinks leave saturation at the pins' trough near -7.5 dBm at tt,
  before M1 clips, so the input P1dB rises by less than the clipping level does.
* Low gain leaves the core about 8 dB of gain, so the loads, the output shunt and the buffer
  weigh more in the noise figure. Both shunts are set as high as the step and the match allow.

The switches also load high gain. Off, xsg1 loads each of M1's gates with its junctions and
wiring, which lowers A_NEG, and xsout loads the outputs through its strips. With C1's first
11 um units the extracted core lost 0.13 dB of noise figure at ``ss_hot_low`` (4.55 dB with the
drawn gate and bus resistance, against 4.42 dB before the gain step, from ``noise_gate``), and
removing xsg1 alone from that netlist gave back 0.05 dB. C1's units are therefore 12 um, 1.8 pF a
side, which restores A_NEG. The output shunt's junctions cost about 220 MHz of the upper band
edge at tt. The attempts, with the 160 um gate switch that gave 0.3 to 0.5 dB more of low gain's
S11, are recorded in ``runs/gain_step_attempts.md``.

Layout
------

``layout/lna_core.py`` draws the core with gdstk (``make gds`` writes
``build/gds/lna_core.gds``), from the transistor rows of ``layout/mos_rows.py`` and the MIM arrays
and resistor strips of ``layout/passives.py``. The p half and the n half mirror each other about
the vertical centre line. From the bottom up, the centre column holds C2, M3, C3, the two shunt
halves with the pair's gate switch between them, M2, the input shunt's switch with its strips,
R2, RL, the output shunt's switch with its strips, M1c, M1, C1 and M1's gate switch. The 40 kOhm
gate-bias strings stand upright on the flanks: RG beside C1, R3 beside C2 and RB2 beside C3, with
R3d and the cascode bypass between them, and the two mode inverters stand on the left flank. The
core is 97.8 x 273.2 um (0.027 mm2).

============ ============================================================================
Piece        Matching
============ ============================================================================
M1, M2, M3   p and n interleaved by island (A B B A, or the odd split with the closest
             centroids), one dummy finger at each end, a p-tap along both long edges
M1c          p and n side by side, mirrored; its halves share only the gate, and an
             interleaved row put coutp's bus over coutn's strips
C1, C2       3 x 4 arrays of 11 um units, rows A B B A, B A A B, A B B A, so each plate pair
             has one edge channel and one inner channel
C3           a 2 x 2 cross-quad of 5.2 um units
C3s          two mirrored 1 x 2 halves of 3 um units, one a side
RL           strips in A B B A order; each A head is taken out on its own and the A heads
             are joined on met4 above the row, and coutn's bus covers the B heads only
R2, R3d      strips in A B B A order (R3d as two mirrored halves of A A B B A B B A A)
Switches     each on the centre line, as two mirrored halves whose outer columns sit on
             the p net and the n net alike, reached from each side by joins of equal
             length; the P switches sit in an n-well tied to ``vdd``
============ ============================================================================

Every gate finger has a contacted poly head at both ends, with two cuts each. The drawn gate
resistance at tt is 6.3 Ohm on M1, 29 Ohm on M2 and 26 Ohm on M3. The outputs and the pair's
feedback inputs are pinned on met4 beside their arrays (``coutp`` on the bar over RL's A heads,
``coutn`` over M1c's drain bus, ``fbp`` and ``fbn`` on C3's bottom-plate spines), so the level
above reaches them on met5 and the core carries no exit wires on these nets.

Extraction by ``signoff run signoff/lna_core.toml`` puts these wiring capacitances on the
feedback gates and on the shunts' switch nodes. The input straps put about 10 fF more on g1p and
g1n alike, and M1's gate switch about 40 fF more, 20 fF of it between g1p and g1n inside the
switch. The imbalance on g2 was there before the gain step. You can print them from that run's netlist with ``python3 layout/check_balance.py``.

=========== ========== ========== ===========
Gates       p (fF)     n (fF)     Difference
=========== ========== ========== ===========
g1          189.47     186.74     +1.45 %
g3          122.10     120.93     +0.96 %
g2          54.72      50.64      +7.75 %
sh          20.18      20.07      +0.55 %
oc          19.06      19.34      -1.44 %
=========== ========== ========== ===========

The check fails when the netlist is missing or a gate net is not in it. M2's gates carry about
26 fF of wiring to ground and 9 fF between g2p and g2n, most of it the fringe of the C3
cross-quad and of the shunt units. With the shunt's first 4.5 um units that wiring took the
extracted input resistance at ``ff_cold`` to 78.5 Ohm against 82.5 Ohm on the schematic, so the
shunt units were cut to 3 um in the netlist and the drawing alike. The extracted core then has
the divider, and the input resistance (82.4 Ohm at ``ff_cold``), that the schematic had with the
larger units, and the schematic itself now reads about 6 Ohm higher.

The extracted core against the schematic, from ``signoff run signoff/lna.toml`` and from
``signoff sim signoff/lna.toml ac noise --schematic --samples 0``:

=========================== =============== =============== =============== =============== ===============
Figure                      ``tt``          ``ss_hot``      ``ss_cold``     ``ff_cold``     ``ss_hot_low``
=========================== =============== =============== =============== =============== ===============
Gain (dB)                   19.45 / 19.93   19.76 / 20.33   19.65 / 20.19   18.41 / 18.81   18.70 / 19.15
Upper band edge (MHz)       1305 / 1616     1090 / 1345     1158 / 1431     1606 / 1995     1467 / 1788
S11 (dB)                    -10.46 / -11.35 -10.35 / -11.04 -10.40 / -11.20 -10.57 / -11.76 -10.68 / -11.78
Input resistance (Ohm)      85.3 / 93.5     93.9 / 103.6    91.7 / 100.4    78.7 / 85.8     85.4 / 92.9
Noise figure, 500 MHz (dB)  3.73 / 3.57     4.26 / 4.08     3.14 / 2.99     3.21 / 3.07     4.39 / 4.22
Noise figure, 100 MHz (dB)  4.26 / 4.17     4.57 / 4.47     3.69 / 3.60     4.05 / 3.99     4.83 / 4.76
Noise figure, 1 GHz (dB)    4.11 / 3.78     4.81 / 4.41     3.51 / 3.20     3.42 / 3.16     4.80 / 4.46
=========================== =============== =============== =============== =============== ===============

Each cell gives the extracted core first and the schematic second, both in high gain. The
upper band edge lost about 220 MHz at tt to the output shunt's switch (see the gain step).

Planted faults
--------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the project, and each must
fail the check that it names.

=================== ============================== ==================================================
Fault               Slip                           Caught by
=================== ============================== ==================================================
pair_polarity       ``pair_route`` drives ``fbp``  not caught: row ``s11`` reads -9.37 dB at ff_cold
                    from ``coutp``, so the pair    under it, inside -9 dB, and it stays in
                    feeds back negatively          ``signoff/pending`` as a listed miss
pair_polarity_match the same patch                 row ``input_resistance`` (49.8 Ohm at ff_cold)
pair_polarity_sign  the same patch                 row ``pair_loop_sign``: the loop gain at 500 MHz
                                                   is -0.14 to -0.16 at every corner
c1_tenth            C1 cut to a twelfth (3.5 um    row ``model_input_resistance``: the fitted model's
                    units in the netlist and the   parallel input resistance at 500 MHz is 145.4
                    layout)                        to 172.3 Ohm
step_switch_side    the P switches of the gain     row ``gain_step``: the step reads -11.6 dB at tt,
                    step take their gate from      because the P switches close in high gain and
                    ``low_gain`` instead of the    open in low gain
                    inverter's output, in the
                    netlist and the layout
model_cin_half      ``model/lna.va`` gives each    row ``model_s11_1ghz``: the model's S11 at 1 GHz,
                    pin ``cin`` in place of        held out of the fit, is 2.05 to 2.69 dB off the
                    2 ``cin``, the half-circuit    transistors'; the fitted gain and the parallel
                    factor lost                    resistance at 500 MHz do not move
c1_unit_swapped     one C1 unit drawn on the wrong LVS of ``signoff/lna_core.toml``
                    side
=================== ============================== ==================================================

The figures are from the fault runs of ``signoff run signoff/lna.toml --only faults`` in this
revision. The loop and kick benches close the pair's loop through ``pair_route`` as ``lna_top``
does, so the slip reaches the loop bench too. With
the heavier degeneration the pair's share of the input conductance is a little smaller, so turning its
feedback over no longer takes S11 past the specification's limit (it read -8.91 dB in the
first drawn core). The input-resistance row still sees the slip.
