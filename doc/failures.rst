Design failures
===============

Each entry is a failure met while the LNA was designed, with its cause and the fix. The runs are
``signoff sim signoff/lna.toml BENCH`` at the corners of their day unless another command is named.

M1 out of saturation at the slow hot corner
-------------------------------------------
``ac`` printed ``m1_sat`` = -0.002 V at ss_hot. The cascode ran at a higher current density than
the one-finger replica, and with its larger body effect its Vgs ate the lift that the replica
adds to ``vcas``. The cascode was widened from 7 to 10 fingers and the lift resistor raised to
5.45 kOhm at 100 uA, which left ``m1_sat`` at 0.10 V at ss_hot.

Sink current short of the mirror ratio
--------------------------------------
The pair and the sinks carried about 80 % of their reference's current per finger. At l = 0.2 um
the reference diode sits at about 0.8 V of drain voltage and the sinks at about 0.3 V, and
drain-induced barrier lowering makes up the difference. No cascode fits under the 0.35 V input
node, so the fingers are counted at the current that they really carry (67 uA at tt), and the
analysis uses that figure.

Start-up slower than 2 us on the 50 us ramp
-------------------------------------------
The first ``whole`` runs gave ``start_us`` of 2.1 to 3.4 us on the slow ramp. The current did
start, but it followed the supply. The pair and the sinks were biased from a local pfet
turn-around inside the core, whose short-channel N units saw the full supply on their drains,
and the core current moved by up to 18 % between 1.6 and 1.8 V. The local bias was removed:
``cgm_bias`` now makes ``vbn`` from a degenerated N unit that is identical to each finger of the
pair and the sinks. The core current then moves by about 1.6 % per 50 mV at ss_cold, and
``start_us`` is at most 0.55 us.

Pair cut off at -25 dBm per tone at the slow cold corner
--------------------------------------------------------
The project row ``pair_current_floor`` read 0.19 at ss_cold: the pair's current fell to a fifth of
its bias on the two-tone peaks. The constant-gm bias gives about 30 % less current at ss_cold,
while the output swing, and so the pair's signal current, stays the same. The pair was given
seven fingers instead of five and its drive was lowered (C3 from 250 to 150 fF) to hold A_POS,
which raised the floor to 0.36 at ss_cold, at a cost of about 0.05 dB of noise figure.

Noise bench without per-device shares
-------------------------------------
The first ``noise`` runs gave a noise figure but no split, because ``.noise`` writes per-device
contributions only when its points-per-summary argument is given. The deck now ends its noise
line with ``1``.

Two-tone IM3 under the interpolation floor
------------------------------------------
At -35 dBm per tone the IM3 products are about 70 dB below the fundamentals, while linear
resampling of 20 ps steps leaves an error floor near -62 dBc, so the post step refused the run.
Its DFT now resamples with a four-point cubic, whose floor is below -120 dBc at 20 ps.

Pair loop gain of the wrong sign in the analysis
------------------------------------------------
The half-circuit analysis first took the return ratio of M2's transconductance, which also holds
the local loop of its degeneration and read -0.49. The analysis now opens the loop at the far end
of C3, as the ``loop`` bench does, and predicts 0.18 where the bench gives 0.19 at tt.

Cascode bias source out of headroom
-----------------------------------
The replica's block testbench (``benches/blocks/gate_replica_op.sp``) showed the pfet that fed the
``vcas`` leg 0.06 V into triode at tt and 0.13 V at ss_hot, because ``vcas`` must sit about 1.5 V
up (M1c's Vgs is 0.93 V with its body effect) and no P source saturates above that at 1.71 V. The
leg delivered less than its current, and ``vcas`` followed the supply. ``vcas`` now hangs a fixed
drop below the supply: 2.6 kOhm carrying a copy of the N unit, 0.21 V at tt, with more than 0.5 V
across the sink. M1c's margin is then independent of the supply, and M1's grows with it.

Noise figure referred to the corner's temperature
-------------------------------------------------
The noise block divided the output noise by that of the source resistors at the circuit's
temperature, so the figure read 3.86 dB at ss_hot where a 290 K source gives 4.42 dB. The block
now reads the temperature at the operating point and scales the source's noise to 290 K.

Gate resistance missing from the noise figure
---------------------------------------------
The kit's MOS models carry no gate resistance. Added by hand, 20 Ohm on M1's gate cost 0.11 dB
at ss_hot, because M1's gate is driven through C1 and its gm is 18 mS. M1 was redrawn with
4 um fingers contacted at both ends, which brings its drawn gate resistance to about 6 Ohm, and
the ``noise_gate`` bench adds the drawn values to every run.

Input resistance under its budget with strong degeneration
----------------------------------------------------------
Raising the degeneration of the pair and the sinks from 1.2 to 2.0 kOhm a finger took the noise
figure at ss_hot from 4.42 to 4.12 dB, but the lower gm of the sinks and the pair raised the
input conductance, and the input resistance fell to 68 Ohm at ff_cold against the budget's
75 Ohm. The degeneration was set to 1.43 kOhm, which keeps 79 Ohm at ff_cold.

IM3 slope above 3.3 with a higher load
--------------------------------------
With the loads at about 395 Ohm at tt, ``twotone`` gave an IM3 slope of 3.51 between -30 and
-25 dBm per tone at ss_hot, because M1c's 0.30 V of margin left too little for the 0.28 V output
peak. The loads were set to 384 Ohm and the cascode bias drop to 0.21 V, which gives M1c 0.38 V
at ss_hot and an IM3 slope of at most 3.21 there on the schematic (3.17 on the extracted core).

M1 out of saturation at 85 C with low resistors
-----------------------------------------------
``make crossings`` gave M1 0.017 V above saturation at ss, 85 C, 1.71 V with the resistors low,
and a noise figure of 4.56 dB there. The constant-gm bias raises every current by about 36 % at
that crossing, so M1c's Vgs and the loads' drop both grow. M1c was widened from 10 to 14 fingers,
which lowers its Vgs by 40 mV, and the pins were set about 15 mV lower, which leaves M1 0.058 V
at that crossing and 0.117 V at ss_hot. The noise figure at that crossing is still over the
specification's limit, and is listed in ``signoff/pending``.

Upper band edge below 1 GHz after extraction
--------------------------------------------
The first extracted core gave an upper band edge of 971 MHz at ss_hot, against 1206 MHz on the
schematic, and an input resistance of 72.9 Ohm at ff_cold. Removing parasitic groups from the
extracted netlist one at a time showed the output nodes as the cause: the interleaved cascode
row ran coutp's bus over coutn's strips (13 fF between the outputs, 22 fF to the cascode nodes),
and the C3 divider, which loads the opposite output, had 43 fF more at the pair's gates. The
cascodes were drawn as two mirrored halves, C3 and its shunt were made of smaller units (0.11 and
0.17 pF), and C1 went from seven to six units to restore the input resistance. The extracted core
now gives 1130 MHz and 76.5 Ohm.

Model gain low by 0.13 dB into the mixer load
---------------------------------------------
The first fit gave the model a purely resistive output, and ``signoff sim signoff/lna.toml model
--corner tt`` put its gain 0.135 dB under the transistors'. The followers' output impedance at
500 MHz is 151 + 21j Ohm, and its inductive part nearly cancels the load's 250 fF, which the model
missed. The model was given a series output inductance (``lout``, 6.7 nH at tt), fitted from the
same point, and the error fell to 0.005 dB at tt and at most 0.013 dB over the corners.

Model noise figure flat below 200 MHz
-------------------------------------
With white input noise and a white noise behind the band edges, the fitted model's equations gave
3.8 dB at 100 MHz at tt where the transistors' sweep in the model bench read 4.7 dB, and 3.9
against 14.8 dB at 10 MHz. About half of the
rise from 500 to 100 MHz comes from the gate-bias resistors, whose noise at the gates falls as
1/f^2 above their high-pass corners, and most of the rest from M1. The model's input noise was given a part that rises below a fitted corner
(``f_noise``), so the noise figure's shape is fitted across 10 MHz to 3 GHz with the 500 MHz point
held. As 1/f^2, the first spot checks still read 0.39 dB low at 100 MHz at tt, because the rise
is shallower than the gate-bias resistors alone would give. The exponent is now fitted too
(``noise_slope``, 1.68 at tt), which leaves the fitted equations within about 0.1 dB of the
transistors' sweep from 10 MHz to 2 GHz at tt, ss_hot and ff_cold.

S11 read at 955 MHz in place of 1 GHz
-------------------------------------
The model bench's sweep of the input impedance gave -10.46 dB at 1 GHz at tt, where the ``ac``
bench had reported -10.72 dB as the worst in band. ngspice's ``meas ... max ... to=1e9`` had left
out the sweep's own point at 1 GHz, where S11 is at its worst, and taken the point at 955 MHz. The
window now reaches 0.01 % past each band edge, and a bench test with S11 worst at exactly 1 GHz
holds the reading to the known value. ``signoff sim signoff/lna.toml ac --samples 0`` now gives
-10.46 dB at tt and -10.59 to -10.46 dB over the corners, inside the -9 dB limit and the project's
-10 dB budget.

Model gain 2.8 dB high at 2 GHz
-------------------------------
The first spot checks of the long records put the model's gain 0.31 dB over the transistors' at
1 GHz and 2.8 dB over at 2 GHz at tt. The open gain fell faster than one pole above the band, and
the followers' output impedance, which rises from 135 Ohm at low frequency to about 195 Ohm at
2 GHz, was held at its 500 MHz value as a resistor and an inductor, so the mixer's 250 fF seemed
to resonate with it. A second pole above the band (``f_high2``) and an output impedance of
``rout`` in series with ``lout`` shunted by ``rout_high``, fitted across 10 MHz to 3 GHz with the
500 MHz point weighted, bring the open gain's fit to 0.0013 dB rms at tt. The fitted equations
then follow the transistors' loaded gain within 0.06 dB up to 1 GHz and 0.8 dB at 2 GHz at tt.

Model 1 dB compression 3.2 dB optimistic
----------------------------------------
The first spot check of the compression record gave the model's 1 dB point at -8.7 dBm at tt,
against -11.9 dBm on the transistors. The model compressed only at its input, through the tanh
that the cubic term sets, while the transistors' load voltage stops near 1.4 V differential
because the followers run out of swing. The model was given an output limit (``vout_max``) with
a fitted sharpness, fitted at each corner from single-tone runs at -10 and -4 dBm in the model
bench. The limit adds no cubic term but some IM3 at -30 dBm (0.87 dB of IIP3 at ss_cold), so the
cubic term is refitted with the limit in place until the model gives the transistors' IIP3.
The output limit was later replaced by a gain that falls with the pins' mean square, fitted to
the gain from the pins, when the model's input was made to follow the transistors' pins at strong
levels.

Input resistance 76.8 Ohm at ff_cold with heavier degeneration
--------------------------------------------------------------
The first step against the noise at ``ss_hot_low`` gave each pair and sink finger 2.15 kOhm of
degeneration in place of 1.43 kOhm and raised C3 to restore A_POS. The noise figure there fell
from 4.54 to 4.24 dB on the schematic, but the input resistance at ff_cold fell from 82.5 to
76.8 Ohm, because the sinks' lower transconductance took B_POS down and M1 still carried 1.43 mA.
M1's current is the sum of the pair's and the sinks' fingers, so two sink fingers were taken out.
That lowers gm1 and the input conductance with it, and lowers the sinks' noise too.

Pair cut off with a stronger gate drive
---------------------------------------
With the C3 shunt cut from four units to two, so that the divider passes more of the output to
the more heavily degenerated pair, ``pair_current_floor`` read 0.29 at ss_cold (``signoff sim ...
twotone --corner ss_cold`` on the schematic). The pair's signal current had grown with A_POS while
its bias stayed at seven fingers. The pair was given an eighth finger and the sinks gave up one
more, which brought the floor back to 0.39 at the same A_POS.

IM3 slope out of its range at either end of the pins' level
-----------------------------------------------------------
With 2.86 kOhm a finger, ``twotone`` gave an IM3 slope of 2.69 at ss_cold between -30 and
-25 dBm per tone. The pins sat only 0.07 V above the sinks' saturation there, and on the two-tone
peaks the pair and the sinks left saturation. Raising the pins 25 mV moved the same slope to
3.32 at ss_hot, because ``vcas`` rose with them and M1c's margin fell to 0.32 V, about the output
swing at -25 dBm per tone. Taking one more sink finger out lowered the loads' drop, which gave
M1c back 30 mV. The slopes then read 2.75 to 2.86 at ss_cold and 2.99 to 3.21 at ss_hot on the
schematic.

``make sim`` stopped on a fresh clone
-------------------------------------
The README's main job ran its first bench on the extracted core before anything had drawn it, and
stopped with "there is no file build/gds/lna_core.gds". ``make test`` built the layout first, so
CI never met the gap. ``sim`` and ``crossings`` now depend on ``gds``, and ``.ci/run`` runs
``make sim`` on its clean clone before the tests.


Model IIP3 1.75 dB low at ss_cold
---------------------------------
With the heavier degeneration the transistors' IM3 at ss_cold comes close to cancelling at
-35 dBm, and their IIP3 at -30 dBm is -1.14 dBm. The fit of ``g3`` is bounded at zero, because
the model's input compresses as a tanh, and at zero the output limit alone already gives more IM3
than the transistors, so the model's IIP3 there is -2.89 dBm (``signoff run signoff/lna.toml``,
model bench). The model is pessimistic at that corner and the agreement row, on the gain, is met.
It is not mended in this revision, and the model's held-out rows are listed in
``signoff/pending``.

Stack probes that loaded the pins
---------------------------------
The first transient probes of the input stack had their sources, and the pair's and sinks'
drains, on the pins themselves. The two-tone IIP3 at tt then read -0.67 to -0.55 dBm against
-0.16 dBm without them, because eight more fingers hung on the input nodes. Every probe terminal
now copies its node through a voltage-controlled source, and ``tests/test_stack_probes.py``
checks that the probes draw no current from a stub's pins.

Margins that did not move during the two-tone run
-------------------------------------------------
The probes' ``vds`` and ``vdsat`` were saved once, before the first transient, and the deck runs
``reset`` between its levels. ngspice drops the saves at a reset, and it then gives each
``@m...[vds]`` as the device's last value, one number for the whole record, so the margins read
as flat lines near their operating points (M1 66 mV at ``ss_hot_low`` against 21 mV over time).
The saves are named again after the last reset, and the post step fails on a probe column that
holds one value over its window.

Compression levels read before the bias settled
-----------------------------------------------
The first compression staircase held each level for 400 ns. At ss_cold the gain at -17 dBm still
moved 0.07 dB over the last 100 ns, and at ff_cold 0.06 to 0.11 dB from -9 dBm up, because the
pins' common mode and the gate-bias networks follow a strong tone with time constants near
200 ns. The post step failed on both, as it should. Each level is now held for 600 ns.

``make sim`` stopped on rows missed at tt
-----------------------------------------
With the margin and compression rows in place, the pair's margin (25 mV against 30 mV) is missed
at tt, and ``signoff sim`` exits 1 whenever a row is missed, so the README's main job stopped on
its clean clone although every bench had run. ``make sim`` now passes that status with a note and
leaves the judgement to ``make test``, whose sign-off holds the row against ``signoff/pending``. A
row with no value, or any other status, still stops it.

The model's envelope settled in 10 ns at the hot corners
---------------------------------------------------------
The first fit of the model's envelope time matched the model's own gain law to the start of the
transistors' -10 dBm record. At ss_hot and ``ss_hot_low`` it returned 9.8 and 7.3 ns, and the
held-out IIP3 at 900 MHz missed by 2.3 and 1.8 dB, because an envelope that fast follows the
10 MHz beat of a two-tone test and adds IM3 of its own. The transistors take most of their
compression at -10 dBm within the first 10 ns and follow only the last 0.3 to 0.4 dB with the
bias, over about 200 ns, while the model's law puts all of it on the envelope. The fit now reads
the transistors' settling as one exponential of free size, and sets ``tau_env`` so that the
model's own settling, read the same way, matches it (95 to 380 ns over the corners).

The model's two-tone IIP3 read one product where the benches read the worse
---------------------------------------------------------------------------
With the envelope in the model, the two IM3 products of a tone pair differ, and the fit's IIP3,
taken from the lower product, came out 0.21 dB above what ``measure_level`` reads from the same
waveform with the weaker fundamental and the stronger product. The fit now reads the products as
the benches do, and its unit test checks the two readings against each other on one waveform.

The cubic's refit stuck at zero
-------------------------------
``refit_g3`` searched between four times the previous pass's ``g3`` and zero. A pass that ended
at ``g3`` = 0 left the next one nothing to search, so the model kept more IIP3 than the
transistors (1.49 against -1.06 dBm at ss_cold). The search now starts from four times the
cubic-alone estimate whenever that is larger.


Low gain's noise figure above 10 dB with a 175 Ohm output shunt
----------------------------------------------------------------
The first low-gain schematic, with 2 x 175 Ohm across the core outputs behind a 24 um switch,
read 10.15 dB at 500 MHz at tt (``noise`` at ``lg=1``). The output strips alone gave about 1.0 of
the noise factor, as much as the loads, because low gain leaves the core little gain to cover
them, and the buffer gave 2.3 more. The shunt now sits behind a 48 um switch at 2 x 180 Ohm, the
weakest that keeps the step above 10 dB at ss_cold. The row is still missed at tt and at the hot
corners, and its figures are in ``runs/gain_step_attempts.md``.

A braced parameter in a B source kept its first value
-----------------------------------------------------
The compression deck chose each mode's staircase with ``{lg > 0.5 ? 1 : 0} * v(level_low)``.
After ``alterparam lg=1`` and ``reset`` the braces still held the high-gain value in one term and
1 in the other, so the low-gain run drove a 1 V tone and read a gain of 36 dB with every device
in triode. The source now uses the parameter itself, ``v(level) * (1 - lg) + v(level_low) * lg``,
which ngspice evaluates after every reset.

A record named after a loop variable lost its name
--------------------------------------------------
``wrdata compression_$mode.txt`` made ngspice look for a variable named ``mode.txt``, and the
braced form ``{$mode}`` reached ngspice unbraced through the sign-off's deck reader. The records
are now ``compression_0`` and ``compression_1``, with no extension after the variable.

The S-parameter port check rejected low gain
--------------------------------------------
``sparams_post.py`` checks the port order by asking at least 0 dB of abs(Sdd21) at 500 MHz. Low gain
gives about -1 dB into the 50 Ohm ports, so the post step stopped at tt. The check now takes
-6 dB in low gain, from the run's ``lg`` parameter, and keeps 0 dB in high gain.

Low gain's lower band edge fell below the sweep
-----------------------------------------------
At ss_hot the low-gain response sits within 3 dB of its peak already at 1 MHz, where the
``gain_step`` sweep started, so the lower edge was not found and the bench printed nothing. The
low-gain sweep starts at 100 kHz.

The low-gain IM3 bent at -15 dBm per tone
-----------------------------------------
With levels of -25, -20 and -15 dBm the IM3 slope read 3.0 and then 1.75 at tt: a fifth-order
term cancels part of the third near the pair's and sinks' saturation. At -30, -25 and -20 dBm the
slopes at ss_hot read 3.21 and 3.41, the fifth-order term now adding. The low-gain levels are
-33, -28 and -23 dBm.

The output shunt cost the upper band edge
-----------------------------------------
On the extracted core at tt the high-gain upper edge fell from 1556 to 1304 MHz and the gain by
0.35 dB. Removing the output shunt's switch and strips from that netlist gave back 1522 MHz and
0.18 dB: the switch's junctions at ``ocp`` and ``ocn`` load the outputs through 200 Ohm, and the
outputs carry little other capacitance. A 24 um switch drawn as two one-finger halves has nearly
the same junctions, because their end columns dominate, so the 48 um switch stays. The band rows
still pass, but the cost is part of the high-gain noise figure that the switches add.

The gain step cost a high-gain row that the core had met
--------------------------------------------------------
With a 160 um gate switch and C1 of 11 um units, row ``nf_gate_resistance`` read 4.55 dB at
``ss_hot_low``, against 4.5 dB and the 4.42 dB of the core before the gain step. Removing the gate
switch from that extracted netlist gave 4.50 dB: its junctions and wiring load M1's gates and lower
A_NEG. The switch went back to 100 um and C1's units to 12 um (1.8 pF), which gave 4.47 dB. The
larger C1 costs low gain's S11, which is missed at every corner.

The planted step fault changed nothing
--------------------------------------
The first planted fault drove the pair's gate switch from ``lgb`` instead of ``lgi``, and row
``gain_step`` did not move: that switch sits near 1 V, where an 8 um N device conducts little in
either state. The fault now drives the P switches from ``low_gain`` instead of ``lgb``, which
swaps their states, and the step reads -11.6 dB at tt.

The compression holds were too short with the larger C1
-------------------------------------------------------
With C1 at 1.8 pF the high-gain gain at -10 dBm at ss_cold still moved 0.051 dB over the last
100 ns of its 600 ns hold, so the post step gave no P1dB there, and at ``ss_hot_low`` low gain had
fallen only 0.98 dB by -6 dBm, the staircase's top. The holds are now 700 ns and the low-gain
staircase runs to -5 dBm.

M1c left saturation at fast transistors, 85 C and high passives
---------------------------------------------------------------
With the two-tone bench added to ``make crossings``, the IM3 slope from -30 to -25 dBm read 3.38
at ff, 85 C and 1.71 V with high resistors and capacitors, and 3.45 at 1.89 V, against 3.3; M1c's
least margin over the -25 dBm run was -2 and -7 mV. ``vcas`` hung a fixed drop below the supply,
so M1c's share of the stack followed its threshold: at fast transistors and 85 C its Vgs is about
75 mV lower than at ss_hot, and the high passives' gain swings the output further. The five
corners never cross fast transistors with high passives. A threshold sink in the replica now
pulls ``vcas`` 53 mV lower there and leaves it within 5 mV at the slow hot corners; the slopes
read 3.18 and 3.10 (``runs/crossings.md``). Fed from the replica's own P mirror, the sink added its
error to ``vg1``'s in M1's margin; it takes two copies of the P unit instead.

The core's block bench lost a port
----------------------------------
``benches/blocks/lna_core_ac.sp`` still named the core's ports from before the ``low_gain`` pin,
so ``make blocks`` and the block stage of ``make crossings`` stopped with too few parameters. The
bench ties ``low_gain`` low.
