cotwin-cg-lna datasheet
=======================

The LNA is a fully differential, inductorless common-gate low-noise amplifier for 100 MHz to
1 GHz on SKY130. It takes a 100 Ohm differential source on its input pins and drives a mixer
input through source followers. Each input drives the opposite common-gate device's gate through
a MIM capacitor, and a cross-coupled NMOS pair at the core outputs and cross-coupled NMOS sinks at
the pins add partial positive feedback. The match therefore does not tie the common-gate
transconductance to 1/Rs, and the sinks cancel part of the common-gate device's channel noise.
A constant-gm bias sets every current and a gate-bias replica sets the pins' DC level, so the IP
needs nothing but its supply. A ``low_gain`` pin takes the core about 11 dB down, for a receiver
that meets a strong blocker.

The top cell is ``lna_top`` in ``circuits/lna_top.spice``. Its core, ``lna_core``, is drawn by
``layout/lna_core.py`` (97.8 by 273.2 um, 0.027 mm\ :sup:`2`). The bias, the replica and the
buffer are schematics with estimated wire loads.

Ports
-----

============== ========= ============================================================================
Port           Direction Function
============== ========= ============================================================================
``inp, inn``   input     RF input from a 100 Ohm differential source. The pins sit at 0.43 V at tt
                         (0.32 to 0.48 V over the corners) and must be AC-coupled.
``outp, outn`` output    To the mixer input, 0.87 V at tt (0.84 to 1.03 V over the corners), the same in
                         both gain modes.
``low_gain``   input     Gain mode, 1.8 V CMOS: low for high gain, high for low gain. It drives one
                         1 um gate in the core.
``vdd``        supply    1.71 to 1.89 V.
``vss``        ground    Ground and substrate.
============== ========= ============================================================================

Operating conditions
--------------------

=============================== ===============================================================
Condition                       Value
=============================== ===============================================================
Supply                          1.71 to 1.89 V, one supply for the core, bias and buffer
Temperature                     -40 to 85 C
Source                          100 Ohm differential, AC-coupled (the benches use 1 nF a side)
Load                            500 fF a side and 20 kOhm differential (the mixer's input)
Supply current                  6.36 mA at tt (11.45 mW at 1.8 V), the same in both gain modes
=============================== ===============================================================

Integrating the LNA
-------------------

Supply and start-up
~~~~~~~~~~~~~~~~~~~

Connect ``vdd`` and ``vss`` and the IP biases itself. There is no enable and no bias pin. The
constant-gm bias has its own start-up circuit, and the core current settles within 0.87 us of the
supply reaching 90 % of its final value on a 1 us or a 50 us ramp (``startup`` row).

DC levels
~~~~~~~~~

The pins carry the DC level that the replica sets for the sinks and the pair, so you must couple
the source to ``inp`` and ``inn`` through capacitors. The benches use 1 nF a side, which puts the
fixture's corner well below 100 MHz. The outputs are the followers' sources, and the mixer can
take them directly or through its own coupling capacitors. Their impedance rises with frequency
(the model's ``rout``, ``lout`` and ``rout_high``), so a heavier capacitive load than the
specified one lowers the upper band edge. The levels below are from the
``supply`` bench at the operating point in ``signoff run signoff/lna.toml``, with the spread over
30 mismatch samples at tt. The gain step moves none of them.

=========================== ======= ======= ======= ======= ========== ======================
Level (V)                   tt      ss_hot  ss_cold ff_cold ss_hot_low 30 samples at tt
=========================== ======= ======= ======= ======= ========== ======================
Input pins                  0.431   0.473   0.324   0.378   0.481      0.378 to 0.482
Outputs                     0.874   0.842   1.028   0.912   0.877      0.864 to 0.883
Output offset (mV)                                                     at most 2.0, median 0.7
=========================== ======= ======= ======= ======= ========== ======================

Supply rejection
~~~~~~~~~~~~~~~~

The ``supply`` bench puts a small tone on ``vdd`` from an ideal source, with the source and the
mixer load in place, and reads the gain from the supply to the differential output and to the
output common mode. Both outputs hang from the supply through the core's loads and the followers,
so the common mode follows the supply at about -2 dB across the band. Only an imbalance turns the
supply into a differential signal: the drawn core's own asymmetry at the corners, and mismatch
of the core's resistors and devices over the samples. The corners and the samples are
from ``signoff run signoff/lna.toml``, in high gain. All
are in high gain.

======================================== ======= ======= ======= ======= ========== ==================
Gain from ``vdd`` (dB)                   tt      ss_hot  ss_cold ff_cold ss_hot_low 30 samples at tt,
                                                                                    worst and median
======================================== ======= ======= ======= ======= ========== ==================
Differential output, 1 MHz               -68.6   -67.7   -69.5   -70.3   -69.3      -48.5, -57.5
Differential output, 10 MHz              -66.0   -65.9   -65.3   -67.5   -68.0      -48.3, -58.3
Differential output, 100 MHz             -66.8   -65.8   -66.1   -69.1   -69.4      -53.8, -62.9
Differential output, 500 MHz             -65.6   -64.4   -64.7   -67.7   -66.2      -55.2, -60.7
Differential output, largest in 1 MHz    -64.4   -63.4   -63.4   -65.9   -63.8      -46.7, -54.9
to 1 GHz (rows ``supply_rejection``,
at most -40 dB)
Output common mode, 1 MHz                -10.0   -12.2   -10.6   -9.9    -9.0       -10.2 to -9.8
Output common mode, 10 MHz               -5.4    -4.9    -4.0    -6.9    -5.9       -5.9 to -5.1
Output common mode, 100 MHz              -3.3    -2.9    -2.5    -4.1    -3.7       -3.5 to -3.1
Output common mode, 500 MHz              -3.0    -2.8    -2.5    -3.5    -2.7       -3.1 to -2.9
======================================== ======= ======= ======= ======= ========== ==================

With about 19.5 dB of gain, -47 dB at the output refers to about -66 dB at the input, so a 1 mV
tone on the supply looks like 0.5 uV at the pins. The common mode is what you must plan for: it is
the mixer's common-mode rejection, not the LNA, that decides what supply ripple costs.

Decoupling
~~~~~~~~~~

The LNA draws a nearly constant current (6.36 mA at tt), so it needs decoupling to keep the
supply clean rather than to feed itself. The figures above assume an ideal supply. A bond wire
and package of about 1 nH resonate with an on-chip capacitance C at 1/(2 pi sqrt(LC)), which falls
inside the band for any C from 25 pF to 2.5 nF, and an undamped resonance raises the supply's
impedance there. Place a few hundred pF of MIM capacitance (``cap_mim_m3_1``, 2 fF/um\ :sup:`2`)
between ``vdd`` and ``vss`` beside the LNA, and damp it with a series resistance near
sqrt(L/C), about 1.8 Ohm for 300 pF and 1 nH. 300 pF takes about 0.15 mm\ :sup:`2`, between five and six times the
core, so it may sit under the pad ring or be shared with the mixer.

ESD
~~~

The IP has no ESD protection. The input pins reach the sources of M1 and the drains of the sinks,
which are thin-oxide 1.8 V devices, and one plate of C1 and C2. The outputs reach the followers'
sources. You must give every pad the protection of your pad ring (diodes to ``vdd`` and ``vss``
and the ring's clamp). The input pins sit at 0.32 to 0.48 V, so diodes to ``vss`` stay off. The
pads' capacitance costs match, and you must count it against the specification's S11 row
(``s11``, at most -9 dB from 100 MHz to 1 GHz) with the mixer load on the outputs, because the
core's input impedance follows what the followers drive. The ``ac`` bench, under that row's
conditions, adds capacitance from each
input pin to ground until S11 reaches -9 dB anywhere in the band (``pad_budget_ff``,
``signoff run signoff/lna.toml``); S11 then peaks at 1 GHz.

================================== ===== ====== ======= ======= ==========
Figure                             tt    ss_hot ss_cold ff_cold ss_hot_low
================================== ===== ====== ======= ======= ==========
Pad capacitance for S11 = -9 dB    464   398    420     533     520
(fF a pin), high gain, mixer load
================================== ===== ====== ======= ======= ==========

In low gain S11 already misses -9 dB at 1 GHz without pads (see the gain modes below), so there
is no budget there.

Keep the pad, its protection and the route to the core under about 400 fF a pin, the ss_hot
figure, and less if you want margin for mismatch and the package. Read any budget of your own
with the mixer load: outputs terminated in 50 Ohm, as on a probe station, change the input
impedance and the budget with it.

Area and pins
~~~~~~~~~~~~~

Only the core is drawn so far. The table gives the core's pins as its layout script labels them,
from the lower left corner of its 97.8 by 273.2 um outline (0.027 mm\ :sup:`2`). The inputs enter
on met3 at the top of the two long edges, the supply on met2 at both edges, and the bias inputs and
``low_gain`` on the left edge. The core outputs and the pair's feedback inputs are met4 terminals inside the cell,
where the buffer and the pair's route will join them. The bias, the replica and the buffer are not
drawn yet.

.. include:: pins.rst

Large-signal input impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input conductance falls as a tone grows, so the pins carry more of the source's open-circuit
voltage and the match degrades. The table gives S11 and the pins' amplitude over the source's
open-circuit amplitude for one tone at 500 MHz, on the transistors, from the ``model`` bench
(``signoff run signoff/lna.toml``). The small-signal rows are from the same bench's AC record.

========================= ======= ======= ======= ======= ==========
Tone at 500 MHz           tt      ss_hot  ss_cold ff_cold ss_hot_low
========================= ======= ======= ======= ======= ==========
**High gain**
S11, small signal (dB)    -15.2   -14.2   -14.6   -15.2   -15.7
S11 at -14 dBm (dB)       -14.7   -12.6   -12.2   -16.0   -15.4
S11 at -10 dBm (dB)       -11.6   -9.1    -8.0    -13.2   -12.8
S11 at -4 dBm (dB)        -4.6    -4.0    -3.4    -5.1    -6.0
Pins, small signal        0.481   0.513   0.504   0.455   0.478
Pins at -14 dBm           0.516   0.551   0.570   0.492   0.503
Pins at -10 dBm           0.582   0.623   0.664   0.562   0.556
Pins at -4 dBm            0.763   0.779   0.813   0.752   0.715
**Low gain**
S11, small signal (dB)    -12.3   -11.9   -10.9   -10.7   -12.7
S11 at -12 dBm (dB)       -12.7   -11.9   -11.4   -11.3   -12.9
S11 at -8 dBm (dB)        -13.1   -11.7   -11.6   -12.0   -13.1
S11 at -2 dBm (dB)        -12.4   -10.0   -10.6   -13.7   -13.0
Pins, small signal        0.430   0.465   0.420   0.380   0.431
Pins at -12 dBm           0.442   0.476   0.445   0.391   0.438
Pins at -8 dBm            0.460   0.493   0.477   0.410   0.449
Pins at -2 dBm            0.526   0.560   0.552   0.479   0.504
========================= ======= ======= ======= ======= ==========

In high gain, from -10 dBm up, the match at the slow corners misses -9 dB, and a filter or a
duplexer ahead of the LNA sees a lighter load than 100 Ohm. In low gain the shunt at the pins
holds the match at 500 MHz within -10 dB up to -2 dBm, so that is the mode to use under a strong
blocker. The model reproduces these pins within 0.2 dB (below).

Performance
-----------

Every figure in this table comes from ``signoff run signoff/lna.toml`` in this revision, with
``lna_core`` extracted from its layout and the other blocks as schematics. The corners are tt
(1.8 V, 27 C), ss_hot (1.71 V, 85 C, resistors and capacitors high), ss_cold (1.71 V, -40 C,
high), ff_cold (1.89 V, -40 C, low) and ss_hot_low (1.71 V, 85 C, low). The noise figure is
referred to a source at 290 K at every corner.

=================================================== ================ ========== ==========================
Figure                                              Limit            tt         Worst
=================================================== ================ ========== ==========================
Gain at 500 MHz, pins to mixer load                 at least 13 dB   19.5 dB    18.4 dB (ff_cold)
Lower -3 dB edge                                    at most 100 MHz  1.5 MHz    1.9 MHz (ss_hot_low)
Upper -3 dB edge                                    at least 1 GHz   1305 MHz   1090 MHz (ss_hot)
S11, 100 MHz to 1 GHz                               at most -9 dB    -10.46 dB  -10.35 dB (ss_hot)
Noise figure at 500 MHz                             at most 4.5 dB   3.73 dB    4.39 dB (ss_hot_low)
Noise figure with the drawn gate and bus resistance                  3.81 dB    4.47 dB (ss_hot_low)
Noise figure, worst from 100 MHz to 1 GHz                            4.26 dB    4.83 dB (ss_hot_low)
IIP3, tones at 300 and 310 MHz                      at least -8 dBm  0.30 dBm   -2.38 dBm (ss_hot)
IM3 slope, per 5 dB step                            2.7 to 3.3       2.92, 2.97 2.76 (ss_cold)
Input P1dB at 500 MHz, transistors                                   -12.80 dBm -15.13 dBm (ss_cold)
Pair loop gain at DC                                at most 0.75     0.18       0.18
Rollett K, 10 MHz to 10 GHz                         at least 1       21.8       20.8 (ss_hot)
abs(Delta), 10 MHz to 10 GHz                        at most 1        0.71       0.74 (ss_hot)
Start-up after 90 % of the supply ramp              at most 2 us     0.62 us    0.87 us (ss_cold)
Power                                               at most 15 mW    11.45 mW
Gain over 30 mismatch samples                       at least 13 dB              19.05 dB (tt)
Input resistance over 30 mismatch samples           75 to 135 Ohm               75.9 Ohm (ff_cold)
Supply to differential output, 1 MHz to 1 GHz       at most -40 dB   -64.4 dB   -63.4 dB (ss_cold)
The same over 30 mismatch samples                   at most -40 dB              -46.7 dB (tt)
Model gain against the transistors at 500 MHz       at most 0.5 dB   0.016 dB   0.022 dB (ff_cold)
=================================================== ================ ========== ==========================

The figures are in high gain (``low_gain`` low). The noise figure is specified at 500 MHz.
Across the band it rises towards both edges, and the project's own limit of 4.5 dB from 100 MHz to
1 GHz is missed at ss_hot (4.81 dB) and at ss_hot_low (4.83 dB). At 100 MHz the rise is M1's
flicker noise, and at 1 GHz it is the buffer's noise as the core's gain falls. The README's noise
table gives the figure at 100 MHz, 500 MHz and 1 GHz at every corner. The stretch rows are missed:
the noise figure at tt is 3.73 dB against 3 dB, and S11 is -10.35 dB against -12 dB.

Strong signals
--------------

In high gain the IIP3 rows hold from -35 to -25 dBm per tone at every corner, but you should not
plan on headroom beyond that. At the trough of the -25 dBm two-tone run the pair sits at the edge
of saturation at ss_cold, ss_hot and ss_hot_low, and M1 and M1c keep 25 and 40 mV at the hot
corners against the 0.1 V that the design plan asks. A single tone at 500 MHz compresses the
gain by 1 dB at -12.80 dBm of available power at tt and at -15.13 dBm at ss_cold, where
the pair leaves saturation first (``compression`` bench, ``signoff run signoff/lna.toml``). Under
a strong blocker, switch to low gain.

Gain modes
----------

Drive ``low_gain`` high for low gain. The core then shorts M1's gates across, so that their
cross drive through C1 no longer doubles M1's gate-source swing, stops the pair's positive
feedback, matches the input at a lower resistance through a switched 2 x 100 Ohm shunt, and
shunts the core outputs with 2 x 180 Ohm. Every switch sits across a p net and its n twin, so no
DC level moves between the modes and the supply current is the same in both. Every figure below
is from ``signoff run signoff/lna.toml`` on the extracted core; the low-gain IIP3 uses -33, -28
and -23 dBm a tone, 2 dB above the high-gain levels.

=================================================== ================ ====== ====== ======= ======= ==========
Figure                                              Limit in low     tt     ss_hot ss_cold ff_cold ss_hot_low
                                                    gain
=================================================== ================ ====== ====== ======= ======= ==========
Gain at 500 MHz, high gain (dB)                                      19.45  19.76  19.65   18.41   18.70
Gain at 500 MHz, low gain (dB)                                       7.65   8.50   9.39    6.61    8.02
Step (dB)                                           10 to 14         11.81  11.26  10.26   11.80   10.68
Upper -3 dB edge, low gain (MHz)                    at least 1000    3281   2741   2636    3865    3307
S11, 100 MHz to 1 GHz, low gain (dB)                at most -9       -8.01  -7.59  -8.27   -7.97   -8.39
Noise figure at 500 MHz, high gain (dB)                              3.73   4.26   3.14    3.21    4.39
Noise figure at 500 MHz, low gain (dB)              at most 10       10.20  10.61  8.65    9.80    10.64
IIP3 at 300/310 MHz, high gain, worst level (dBm)                    0.30   -2.38  -0.79   1.29    -1.70
IIP3 at 300/310 MHz, low gain, worst level (dBm)    at least 5       10.52  6.82   2.16    8.31    4.42
IM3 slopes, low gain                                2.7 to 3.3       2.46,  3.61,  3.08,   2.80,   1.97,
                                                                     2.89   3.44   3.13    2.91    2.25
Input P1dB at 500 MHz, high gain (dBm)                               -12.80 -13.85 -15.13  -12.36  -12.36
Input P1dB at 500 MHz, low gain (dBm)                                -8.10  -7.92  -11.08  -7.75   -5.90
P1dB step (dB)                                      at least 6       4.70   5.93   4.05    4.61    6.46
Supply current (mA), both modes                     no more in low   6.36   6.14   4.41    6.53    8.38
Mode change to low gain, within 0.5 dB (ns)         at most 100      68     102    54      30      56
Mode change to high gain, within 0.5 dB (ns)        at most 100      6      2      28      2       2
=================================================== ================ ====== ====== ======= ======= ==========

In low gain every device of the input stack stays above saturation at the -23 dBm trough (M1
55 mV at ss_hot_low, the sinks 48 mV at ss_cold, the rest more), the pair's loop gain is at most
0.05, a kick at the outputs dies within 0.1 ns, and Rollett K is at least 82 with abs(Delta) at
most 0.69.

Low gain misses several of its budgets, and ``signoff/pending`` lists them with their figures.
With M1's gates shorted, C1 hangs from each pin, so S11 at 1 GHz misses -9 dB at every corner;
at 500 MHz the match is better than -10 dB (see the large-signal table above). The pair and the
sinks leave saturation at the pins' trough before M1 clips, so the input P1dB rises by 4.1 to
5.9 dB rather than 6 at four corners (6.5 dB at ss_hot_low). The core keeps about 8 dB of gain, so the noise figure is near 10 dB. At
ss_cold the low-gain IIP3 is about 2.5 dBm, a cause not isolated yet. After ``low_gain`` rises,
the gain settles in 30 to 102 ns, the P switch's charge on M1's gates returning through their
bias resistors.

Curves
------

.. figure:: img/response.png

   Gain and S11 against frequency at the five corners, extracted core, from ``signoff sim
   signoff/lna.toml ac --samples 0``.

.. figure:: img/noise.png

   Noise figure against a 290 K source from 100 MHz to 1 GHz at the five corners, extracted core,
   from the transistors' sweep in ``signoff sim signoff/lna.toml model --samples 0``.

.. figure:: img/twotone.png

   Two-tone output against input power per tone at 300 and 310 MHz, with lines of slope 1 and 3
   through the three levels and their crossing (IIP3), extracted core, from ``signoff sim
   signoff/lna.toml twotone --samples 0``. The crossing averages the three levels, so it differs
   from the sign-off's IIP3, which is the worst single level (-2.86 dBm at ss_hot).

.. figure:: img/startup.png

   Core current on the 1 us and 50 us supply ramps, timed from the supply's 90 % crossing,
   extracted core, from ``signoff sim signoff/lna.toml whole --samples 0``.

.. figure:: img/lna_core_layout.png

   Layout of the core, drawn by ``make gds``.

``make plots`` reruns those four benches and redraws every curve with ``doc/plots.py`` and
``doc/plot_layout.py``. The four curves above were drawn on the core of the revision before the
gain step, in high gain, and were not redrawn for this one; the layout picture is this
revision's.

Behavioural model
-----------------

``model/lna.va`` is a Verilog-A model of the LNA for system simulation. It is differential, and
its equations are

.. code-block:: text

   Yin  = G(e) + s cin + s c_high / (1 + s c_high r_high) + 1 / (r_low + s l_low)
   G(e) = (1 / rin) / (1 + e / vin_env^2)                 input conductance
   e    = vin^2 through 1 / (1 + s tau_env)               the pins' mean square, as the bias follows it
   Sn   = vn^2 (1 + (f_noise / f)^noise_slope)            input-referred noise at the pins
   vc   = vsat tanh(vin / vsat),  vsat^2 = -1 / (3 g3)
   A(s) = gain k(e) (s / wl) (1 + s / wz) / (1 + s / wl) / (1 + s / wh) / (1 + s / wh2)
   k(e) = gain_floor + (1 - gain_floor) / (1 + e / vgain_env^2)
   vout = A(s) vc + en_out,  Zout = rout + (s lout || rout_high)    en_out has density vno

with wl, wz, wh and wh2 equal to 2 pi times ``f_low``, ``f_zero``, ``f_high`` and ``f_high2``.
``f_low`` and ``f_high`` are the band edges, and ``f_high2`` is a pole well above the band. The
zero follows the low-gain response, which rises towards 3 GHz; in high gain the fit puts it out of
reach.

The input is a network that follows the transistors' admittance across the band: ``rin`` and
``cin`` in parallel, a series RC branch that adds conductance towards 3 GHz, and a series RL branch
that stands for the bias networks below 30 MHz. Note that this branch gives the model's pins a
DC path of ``r_low`` / 2 to ground each, which the circuit does not have, so keep the model's input
AC-coupled as the circuit's. A strong signal lowers the input conductance and the gain through
``e``, the pins' mean square low-passed with ``tau_env``, as the transistors' bias follows a
strong tone. The tanh holds the transistors' third order at -30 dBm (-20 dBm in low gain).

The gain mode is a parameter, not a pin. The card holds both modes' values, each written as
``{lg ? LOW : HIGH}``, so the deck's ``.param lg`` (0 or 1) picks one, and ``lna_top_model.spice``
leaves its ``low_gain`` port unconnected. Compile the model with OpenVAF and load it in ngspice:

.. code-block:: text

   openvaf model/lna.va -o lna.osdi

   .control
   pre_osdi lna.osdi
   .endc
   .param lg=0
   .model lna_fit lna
   + rin={lg ? 83.44 : 100.1} cin={lg ? 0.6014p : 0.5491p} ...
   nlna inp inn outp outn lna_fit

``model/lna_top_model.spice`` wraps the model in a subcircuit named ``lna_top``, so any of the
benches runs on it in place of the transistors. ``model/fit.py`` fits the parameters of each mode
at each corner from block simulations of the extracted transistors at that corner and in that
mode, which one run of the ``model`` bench makes, and the card's first lines name the fitted
points:

- the input admittance and the output impedance from 10 MHz to 3 GHz, and the gain from the pins
  from 1 MHz to 3 GHz, without 80 to 125 MHz and 0.8 to 1.25 GHz;
- the loaded gain at 500 MHz, and the noise figure from 10 MHz to 3 GHz;
- the IIP3 with tones at 300 and 310 MHz, -30 dBm a tone in high gain and -20 dBm in low gain;
- the pins and the load of a settled 500 MHz tone at -10 and -4 dBm (-8 and -2 dBm in low gain),
  and the settling of the first one from its start.

The points at 100 MHz and 1 GHz, the tones at 900 and 910 MHz and a tone at -14 dBm (-12 dBm in
low gain) are left out of the fit, and the ``model`` and ``model_ac`` benches compare the model
with the transistors there, in both modes. ``model_ac`` fits and runs the linear part alone, in seconds. Each corner's card is in
``build/signoff/lna/spec/model/CORNER/model_card.spice`` after ``signoff run signoff/lna.toml``,
which gave every figure below.

================================== =============== =============== =============== =============== ===============
Parameter, high / low gain         tt              ss_hot          ss_cold         ff_cold         ss_hot_low     
================================== =============== =============== =============== =============== ===============
``rin`` (Ohm)                      100.1 / 83.4    117.8 / 99.3    112.2 / 84.6    88.1 / 66.6     97.1 / 81.4    
``cin`` (fF)                       549 / 601       572 / 604       574 / 1617      531 / 645       555 / 597      
``c_high`` (fF)                    643 / 1083      684 / 1178      656 / 0         581 / 998       546 / 907      
``r_high`` (Ohm)                   141.9 / 62.6    163.7 / 57.4    161.3 / 0.0     123.5 / 94.2    137.2 / 55.4   
``l_low`` (uH)                     20.45 / 1.16    25.78 / 12.66   25.32 / 235.37  16.50 / 101.66  17.46 / 17.93  
``r_low`` (Ohm)                    574 / 1098      652 / 944       670 / 0         537 / 0         583 / 688      
``gain`` (dB)                      19.94 / 7.44    20.46 / 8.31    20.27 / 7.91    18.74 / 6.24    19.08 / 7.95   
``f_low`` (MHz)                    1.48 / 1.18     1.14 / 0.93     1.22 / 1.00     1.97 / 1.56     1.98 / 1.58    
``f_high`` (MHz)                   1500 / 2906     1247 / 2486     1323 / 880      1831 / 1680     1784 / 3256    
``f_high2`` (MHz)                  6376 / 2906     5204 / 2486     5439 / 3201     9091 / 5210     6220 / 3256    
``tau_env`` (ns)                   203 / 128       230 / 159       390 / 186       142 / 100       85 / 100       
``vin_env`` (V)                    0.153 / 0.343   0.148 / 0.357   0.120 / 0.354   0.150 / 0.310   0.185 / 0.406  
``vgain_env`` (V)                  0.123 / 0.228   0.110 / 0.250   0.088 / 0.132   0.118 / 0.207   0.125 / 0.313  
``gain_floor``                     0.405 / 0.165   0.495 / 0.325   0.430 / 0.495   0.385 / 0.155   0.555 / 0.185  
``g3`` (1/V\ :sup:`2`)             -5.87 / 0.00    -9.01 / -1.45   -6.67 / -5.19   -4.91 / 0.00    -9.20 / -0.70  
``vn`` (nV/sqrt(Hz))               0.629 / 0.072   0.748 / 0.062   0.575 / 0.829   0.524 / 0.104   0.705 / 0.063  
``f_noise`` (MHz)                  52.3 / 22351.6  39.7 / 107319.7 61.2 / 1097.4   75.9 / 9085.1   45.3 / 5236.5  
``noise_slope``                    1.28 / 0.96     1.22 / 0.82     1.12 / 0.50     1.28 / 1.02     1.52 / 1.30    
``vno`` (nV/sqrt(Hz))              2.73 / 3.93     3.31 / 4.91     2.51 / 1.67     2.08 / 2.85     3.08 / 4.45    
``rout`` (Ohm)                     134.8 / 135.9   154.4 / 156.2   145.2 / 146.7   114.0 / 114.6   133.1 / 134.1  
``lout`` (nH)                      11.4 / 1.8      16.7 / 2.9      14.8 / 2.6      7.4 / 1.1       9.0 / 1.7      
``rout_high`` (Ohm)                41.2 / 11.7     46.5 / 14.5     46.0 / 15.4     34.8 / 8.3      35.7 / 10.5    
``f_zero`` (MHz)                   none / 1357     none / 1248     none / 514      none / 1075     none / 1706    
================================== =============== =============== =============== =============== ===============

``gain`` is the voltage gain from the pins to an open output. In low gain the fit leaves some
branches at their floors (``c_high``, ``r_high`` and ``r_low`` at ss_cold), and its noise terms
reproduce the noise figure without standing for separate sources. The model against the
transistors, high gain before the slash and low gain after it, at the fitted points and at the
held-out ones:

============================================== =============== =============== =============== =============== ===============
Figure, model against transistors              tt              ss_hot          ss_cold         ff_cold         ss_hot_low     
============================================== =============== =============== =============== =============== ===============
Gain into the load, 500 MHz, fitted (dB)       +0.016 / +0.018 +0.004 / +0.016 +0.008 / +0.010 +0.022 / +0.005 +0.020 / +0.012
Noise figure, 500 MHz, fitted (dB)             +0.000 / +0.000 +0.000 / +0.000 +0.000 / +0.000 +0.000 / +0.000 +0.000 / +0.000
IIP3, 300/310 MHz, fitted (dB)                 +0.07 / -2.07   +0.03 / +0.10   +0.01 / +0.06   +0.30 / -0.11   +0.07 / +0.07  
Gain from the source, 100 MHz, held out (dB)   +0.018 / -0.013 +0.018 / -0.001 +0.018 / -0.387 +0.017 / -0.002 +0.019 / +0.001
Gain from the source, 1 GHz, held out (dB)     +0.027 / +0.009 +0.097 / +0.025 +0.064 / +1.129 -0.005 / +0.014 +0.011 / +0.028
S11, 100 MHz, held out (dB)                    +0.07 / +0.00   +0.16 / +0.03   +0.20 / +1.61   -0.10 / +0.02   -0.12 / +0.01  
S11, 1 GHz, held out (dB)                      -0.11 / +0.01   -0.07 / +0.01   -0.09 / +0.91   -0.09 / +0.02   -0.12 / +0.01  
IIP3, 900/910 MHz, held out (dB)               -0.09 / +3.62   +0.23 / +3.17   +0.17 / +1.26   -0.51 / +2.94   +0.09 / +3.50  
Pins at -4 / -2 dBm, fitted (dB)               -0.00 / +0.02   -0.01 / +0.01   -0.08 / -0.01   +0.14 / +0.03   +0.11 / -0.00  
Source gain at -14 / -12 dBm, held out (dB)    -0.12 / -0.06   -0.22 / -0.03   -0.15 / +0.11   -0.14 / -0.08   -0.19 / +0.01  
============================================== =============== =============== =============== =============== ===============

The rows hold 0.5 dB on gain, pins and IIP3 and 1 dB on S11. In high gain they hold at every
corner but the IIP3 at 900 and 910 MHz at ff_cold (0.51 dB), which ``signoff/pending`` lists;
the transistors' IIP3 does not move monotonically with frequency, and a cubic at the pins cannot
follow it (``runs/model_attempts.md``). In low gain the transistors' IIP3 falls from the 300 MHz
pair to the 900 MHz pair while the model's rises, so the held-out IIP3 misses by 1.3 to 3.6 dB,
and at ss_cold the held-out gain at 1 GHz and S11 at 100 MHz miss too. Use the low-gain model for gain, match and compression in the band,
and not for intermodulation above 600 MHz.

The model's 1 dB compression point at 500 MHz, from the source, is -13.40, -14.88, -16.27,
-13.09 and -13.20 dBm in high gain at the five corners, against -12.80, -13.85, -15.13, -12.36
and -12.36 dBm on the transistors' ``compression`` bench, so the model compresses up to 1.1 dB
early there. In low gain it is -8.58, -8.33, -13.05, -8.29 and -6.07 dBm, against -8.10, -7.92,
-11.08, -7.75 and -5.90 dBm. At -10 dBm in high gain the transistors take most of their compression
within 10 ns and follow the rest with the bias, while the model puts all of it on the envelope,
so a blocker that switches on reaches its full compression in the model only after a few
``tau_env``.

The model leaves out the common mode (each pin sees half the differential impedance to ground),
the pins' and outputs' DC levels, the reverse transfer, the supply and any expansive
nonlinearity. Its noise sources are uncorrelated, so it gives the noise figure for a 100 Ohm
source and not for other source impedances.

Long records on the model
-------------------------

The records that are too long for the transistors run on the model, at every corner, with
``make model-records``, now in both modes. Each writes a small CSV to ``runs/model/`` whose first
lines name the mode, the fitted points, the command and the model card that made it:
``sweep_CORNER.csv`` (gain, S11 and noise figure from 10 MHz to 3 GHz), ``iip3_CORNER.csv`` (tone
pairs f and f + 10 MHz at -30 dBm per tone, f from 100 MHz to 1 GHz) and ``p1db_CORNER.csv`` (one
tone at 500 MHz from -40 to +5 dBm), with ``lg_`` in front of the low-gain ones. The committed
records and the tables below are from the revision before the gain step, on its one-mode model
and core; they were not rerun for this one. The headline figures of that run, on the model, from
100 MHz to 1 GHz:

========================================= ========= ========= ========= ========= ==========
Figure (model)                            tt        ss_hot    ss_cold   ff_cold   ss_hot_low
========================================= ========= ========= ========= ========= ==========
Gain, least to greatest (dB)              18.78 to  18.76 to  18.78 to  17.99 to  18.19 to
                                          19.87     20.39     20.20     18.66     18.98
Worst S11 (dB)                            -11.11    -10.74    -10.89    -11.34    -11.45
Greatest noise figure (dB)                4.18      4.77      3.64      4.00      4.77
IIP3 at 100 MHz and at 1 GHz (dBm)        -0.68,    -2.87,    -1.74,    0.56,     -2.22,
                                          1.04      -1.26     -0.09     2.15      -1.08
Input 1 dB compression at 500 MHz (dBm)   -13.56    -15.58    -16.39    -13.35    -13.70
========================================= ========= ========= ========= ========= ==========

The compression point is the available power at which the load voltage over half the source's
open-circuit voltage has fallen 1 dB, so a change of the match with level counts too. Each level
holds its tone for 1 us, so the envelope settles within it.

``make model-spots`` checks one spot of each record against the extracted transistors at every
corner and writes ``runs/model/spots.md``, from which the differences below, model minus
transistors, are taken, in the same earlier revision. Gain is from the pins to the mixer load, IIP3 uses -30 dBm a tone, and the
transistors' 1 dB point is read from levels 2 dB apart, each held for 1 us
(``runs/model/spots_p1db_CORNER.csv``).

=============================== ========= ========= ========= ========= ==========
Difference (dB)                 tt        ss_hot    ss_cold   ff_cold   ss_hot_low
=============================== ========= ========= ========= ========= ==========
Gain, 100 MHz                   +0.003    +0.004    +0.003    +0.001    +0.002
Gain, 1 GHz                     -0.011    +0.014    -0.005    +0.001    -0.002
Gain, 2 GHz                     +0.68     +1.07     +0.94     +0.31     +0.59
S11, 100 MHz                    +0.28     +0.25     +0.30     -0.19     -0.08
S11, 1 GHz                      -0.22     -0.21     -0.23     -0.14     -0.21
S11, 2 GHz                      +0.09     +0.21     +0.18     -0.02     +0.03
Noise figure, 100 MHz           -0.09     -0.09     -0.06     -0.07     -0.08
Noise figure, 1 GHz             +0.11     +0.13     +0.11     +0.08     +0.07
Noise figure, 2 GHz             +0.04     +0.02     +0.03     +0.04     +0.03
IIP3, 900 and 910 MHz           +0.46     +0.82     +1.03     -0.11     +0.42
1 dB compression, 500 MHz       -0.47     -1.25     -0.97     -0.75     -1.00
=============================== ========= ========= ========= ========= ==========

The input network follows the transistors' match to 0.3 dB from 100 MHz to 2 GHz, so you can read
the match from the model. Above the band the model's gain runs high (up to 1.07 dB at 2 GHz),
because the followers' output impedance turns capacitive there and the model's does not. The
model compresses 0.5 to 1.3 dB early, for the reason given with the fit above, so a blocker study
on it errs on the safe side.
