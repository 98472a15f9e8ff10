cotwin-cg-lna datasheet
=======================

The LNA is a fully differential, inductorless common-gate low-noise amplifier for 100 MHz to
1 GHz on SKY130. It takes a 100 Ohm differential source on its input pins and drives a mixer
input through source followers. Each input drives the opposite common-gate device's gate through
a MIM capacitor, and a cross-coupled NMOS pair at the core outputs and cross-coupled NMOS sinks at
the pins add partial positive feedback. The match therefore does not tie the common-gate
transconductance to 1/Rs, and the sinks cancel part of the common-gate device's channel noise.
A constant-gm bias sets every current and a gate-bias replica sets the pins' DC level, so the IP
needs nothing but its supply.

The top cell is ``lna_top`` in ``circuits/lna_top.spice``. Its core, ``lna_core``, is drawn by
``layout/lna_core.py`` (97.8 by 224.9 um, 0.022 mm\ :sup:`2`). The bias, the replica and the
buffer are schematics with estimated wire loads.

Ports
-----

============== ========= ============================================================================
Port           Direction Function
============== ========= ============================================================================
``inp, inn``   input     RF input from a 100 Ohm differential source. The pins sit at 0.43 V at tt
                         (0.32 to 0.48 V over the corners) and must be AC-coupled.
``outp, outn`` output    To the mixer input, 0.87 V at tt (0.84 to 1.03 V over the corners).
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
Supply current                  6.26 mA at tt (11.27 mW at 1.8 V)
=============================== ===============================================================

Integrating the LNA
-------------------

Supply and start-up
~~~~~~~~~~~~~~~~~~~

Connect ``vdd`` and ``vss`` and the IP biases itself. There is no enable and no bias pin. The
constant-gm bias has its own start-up circuit, and the core current settles within 0.80 us of the
supply reaching 90 % of its final value on a 1 us or a 50 us ramp (``startup`` row).

DC levels
~~~~~~~~~

The pins carry the DC level that the replica sets for the sinks and the pair, so you must couple
the source to ``inp`` and ``inn`` through capacitors. The benches use 1 nF a side, which puts the
fixture's corner well below 100 MHz. The outputs are the followers' sources, and the mixer can
take them directly or through its own coupling capacitors. Their impedance rises with frequency
(the model's ``rout``, ``lout`` and ``rout_high``), so a heavier capacitive load than the
specified one lowers the upper band edge. The levels below are from the
``supply`` bench at the operating point (``signoff sim signoff/lna.toml supply --samples 0``); the
spread over 30 mismatch samples at tt is from ``signoff run signoff/lna.toml``.

=========================== ======= ======= ======= ======= ========== ======================
Level (V)                   tt      ss_hot  ss_cold ff_cold ss_hot_low 30 samples at tt
=========================== ======= ======= ======= ======= ========== ======================
Input pins                  0.431   0.473   0.323   0.377   0.481      0.398 to 0.467
Outputs                     0.874   0.842   1.028   0.912   0.877      0.865 to 0.880
Output offset (mV)                                                     at most 2.8, median 1.0
=========================== ======= ======= ======= ======= ========== ======================

Supply rejection
~~~~~~~~~~~~~~~~

The ``supply`` bench puts a small tone on ``vdd`` from an ideal source, with the source and the
mixer load in place, and reads the gain from the supply to the differential output and to the
output common mode. Both outputs hang from the supply through the core's loads and the followers,
so the common mode follows the supply at about -2 dB across the band. Only an imbalance turns the
supply into a differential signal: the drawn core's own asymmetry at the corners, and mismatch
of the core's resistors and devices over the samples. The corners are from ``signoff sim
signoff/lna.toml supply --samples 0``, and the samples from ``signoff run signoff/lna.toml``.

======================================== ======= ======= ======= ======= ========== ==================
Gain from ``vdd`` (dB)                   tt      ss_hot  ss_cold ff_cold ss_hot_low 30 samples at tt,
                                                                                    worst and median
======================================== ======= ======= ======= ======= ========== ==================
Differential output, 1 MHz               -69.2   -68.5   -70.0   -70.7   -70.0      -51.2, -57.7
Differential output, 10 MHz              -64.2   -64.4   -63.3   -66.0   -68.5      -50.8, -57.9
Differential output, 100 MHz             -63.2   -62.5   -62.9   -65.3   -65.3      -51.9, -63.6
Differential output, 500 MHz             -64.3   -64.4   -64.8   -65.7   -65.5      -52.9, -61.6
Differential output, largest in 1 MHz    -63.0   -62.4   -62.8   -64.9   -64.6      -48.1, -54.1
to 1 GHz (rows ``supply_rejection``,
at most -40 dB)
Output common mode, 1 MHz                -10.0   -12.0   -10.6   -10.0   -8.8       -9.9 to -10.1
Output common mode, 10 MHz               -4.4    -4.1    -3.1    -5.9    -5.6       -4.1 to -4.7
Output common mode, 100 MHz              -2.1    -1.7    -1.5    -3.0    -2.3       -2.1 to -2.2
Output common mode, 500 MHz              -2.0    -1.8    -1.6    -2.6    -1.7       -2.0 to -2.1
======================================== ======= ======= ======= ======= ========== ==================

With about 19.5 dB of gain, -48 dB at the output refers to about -68 dB at the input, so a 1 mV
tone on the supply looks like 0.4 uV at the pins. The common mode is what you must plan for: it is
the mixer's common-mode rejection, not the LNA, that decides what supply ripple costs.

Decoupling
~~~~~~~~~~

The LNA draws a nearly constant current (6.26 mA at tt), so it needs decoupling to keep the
supply clean rather than to feed itself. The figures above assume an ideal supply. A bond wire
and package of about 1 nH resonate with an on-chip capacitance C at 1/(2 pi sqrt(LC)), which falls
inside the band for any C from 25 pF to 2.5 nF, and an undamped resonance raises the supply's
impedance there. Place a few hundred pF of MIM capacitance (``cap_mim_m3_1``, 2 fF/um\ :sup:`2`)
between ``vdd`` and ``vss`` beside the LNA, and damp it with a series resistance near
sqrt(L/C), about 1.8 Ohm for 300 pF and 1 nH. 300 pF takes about 0.15 mm\ :sup:`2`, seven times the
core, so it may sit under the pad ring or be shared with the mixer.

ESD
~~~

The IP has no ESD protection. The input pins reach the sources of M1 and the drains of the sinks,
which are thin-oxide 1.8 V devices, and one plate of C1 and C2. The outputs reach the followers'
sources. You must give every pad the protection of your pad ring (diodes to ``vdd`` and ``vss``
and the ring's clamp). The input pins sit at 0.32 to 0.48 V, so diodes to ``vss`` stay off. The
pads' capacitance costs match: the ``sparams`` bench adds capacitance from each input pin to
ground at its ports until the differential S11 reaches -9 dB anywhere from 100 MHz to 1 GHz
(``pad_budget_ff``, ``signoff run signoff/lna.toml``).

================================== ===== ====== ======= ======= ==========
Figure                             tt    ss_hot ss_cold ff_cold ss_hot_low
================================== ===== ====== ======= ======= ==========
Pad capacitance for S11 = -9 dB    630   606    618     649     668
(fF a pin)
================================== ===== ====== ======= ======= ==========

Keep the pad, its protection and the route to the core under about 600 fF a pin, and less if you
want margin for mismatch and the package.

Area and pins
~~~~~~~~~~~~~

Only the core is drawn so far. The table gives the core's pins as its layout script labels them,
from the lower left corner of its 97.8 by 224.9 um outline (0.022 mm\ :sup:`2`). The inputs enter
on met3 at the top of the two long edges, the supply on met2 at both edges, and the bias inputs on
the left edge. The core outputs and the pair's feedback inputs are met4 terminals inside the cell,
where the buffer and the pair's route will join them. The bias, the replica and the buffer are not
drawn yet.

.. include:: pins.rst

Large-signal input impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input conductance falls as a tone grows, so the pins carry more of the source's open-circuit
voltage and the match degrades. The table gives S11 and the pins' amplitude over the source's
open-circuit amplitude for one tone at 500 MHz, on the transistors, from the ``model`` bench
(``signoff run signoff/lna.toml``). The small-signal column is from the same bench's AC record.

========================= ======= ======= ======= ======= ==========
Tone at 500 MHz           tt      ss_hot  ss_cold ff_cold ss_hot_low
========================= ======= ======= ======= ======= ==========
S11, small signal (dB)    -16.1   -14.6   -15.2   -16.3   -16.7
S11 at -14 dBm (dB)       -15.2   -12.6   -12.2   -16.8   -16.1
S11 at -10 dBm (dB)       -11.4   -8.8    -7.9    -13.2   -12.9
S11 at -4 dBm (dB)        -4.5    -3.9    -3.3    -5.1    -5.9
Pins, small signal        0.491   0.525   0.515   0.463   0.487
Pins at -14 dBm           0.527   0.564   0.580   0.501   0.513
Pins at -10 dBm           0.594   0.639   0.672   0.572   0.568
Pins at -4 dBm            0.773   0.791   0.821   0.758   0.725
========================= ======= ======= ======= ======= ==========

From -10 dBm up, the match at the slow corners misses the -9 dB of the small-signal limit, and a
filter or a duplexer ahead of the LNA sees a lighter load than 100 Ohm. The model reproduces these
pins within 0.2 dB (below).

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
Gain at 500 MHz, pins to mixer load                 at least 13 dB   19.6 dB    18.5 dB (ff_cold)
Lower -3 dB edge                                    at most 100 MHz  1.6 MHz    2.0 MHz (ss_hot_low)
Upper -3 dB edge                                    at least 1 GHz   1556 MHz   1303 MHz (ss_hot)
S11, 100 MHz to 1 GHz                               at most -9 dB    -10.89 dB  -10.53 dB (ss_hot)
Noise figure at 500 MHz                             at most 4.5 dB   3.69 dB    4.35 dB (ss_hot_low)
Noise figure with the drawn gate and bus resistance                  3.76 dB    4.42 dB (ss_hot_low)
Noise figure, worst from 100 MHz to 1 GHz                            4.27 dB    4.85 dB (ss_hot_low)
IIP3, tones at 300 and 310 MHz                      at least -8 dBm  -0.08 dBm  -2.83 dBm (ss_hot)
IM3 slope, per 5 dB step                            2.7 to 3.3       2.93, 2.97 2.76 (ss_cold)
Input P1dB at 500 MHz, transistors                                   -13.05 dBm -15.38 dBm (ss_cold)
Pair loop gain at DC                                at most 0.75     0.19       0.19
Rollett K, 10 MHz to 10 GHz                         at least 1       17.4       16.6 (ss_hot)
abs(Delta), 10 MHz to 10 GHz                        at most 1        0.69       0.72 (ss_hot)
Start-up after 90 % of the supply ramp              at most 2 us     0.57 us    0.80 us (ss_cold)
Power                                               at most 15 mW    11.27 mW
Gain over 30 mismatch samples                       at least 13 dB              19.3 dB (tt)
Input resistance over 30 mismatch samples           75 to 135 Ohm               79.6 Ohm (ff_cold)
Supply to differential output, 1 MHz to 1 GHz       at most -40 dB   -63.0 dB   -62.4 dB (ss_hot)
The same over 30 mismatch samples                   at most -40 dB              -48.1 dB (tt)
Model gain against the transistors at 500 MHz       at most 0.5 dB   0.025 dB   0.026 dB (ff_cold)
=================================================== ================ ========== ==========================

The noise figure is specified at 500 MHz. Across the band it rises towards both edges, and the
project's own limit of 4.5 dB from 100 MHz to 1 GHz is missed at ss_hot (4.58 dB at 100 MHz,
4.63 dB at 1 GHz) and at ss_hot_low (4.85 and 4.66 dB). At 100 MHz the rise is M1's flicker
noise, and at 1 GHz it is the buffer's noise as the core's gain falls. The README's noise table
gives the figure at 100 MHz, 500 MHz and 1 GHz at every corner. The stretch rows are missed: the
noise figure at tt is 3.69 dB against 3 dB, and S11 is -10.53 dB against -12 dB. The supply rows
are the project's own, and the supply figures of the corners are from ``signoff sim
signoff/lna.toml supply --samples 0``.

Strong signals
--------------

The IIP3 rows hold from -35 to -25 dBm per tone at every corner, but you should not plan on
headroom beyond that. At the trough of the -25 dBm two-tone run the pair sits at the edge of
saturation at ss_cold, ss_hot and ss_hot_low, and M1 and M1c keep 21 and 33 mV at the hot corners
against the 0.1 V that the design plan asks. A single tone at 500 MHz compresses the gain by 1 dB
at -13.05 dBm of available power at tt and at -15.38 dBm at ss_cold, where the pair leaves
saturation first (``compression`` bench, ``signoff run signoff/lna.toml``). The model's own 1 dB
points, in the table of the long records below, lie within 0.6 dB of these. A blocker near these
levels needs the gain step, which is not built yet.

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
``doc/plot_layout.py``.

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
   A(s) = gain k(e) (s / wl) / (1 + s / wl) / (1 + s / wh) / (1 + s / wh2)
   k(e) = gain_floor + (1 - gain_floor) / (1 + e / vgain_env^2)
   vout = A(s) vc + en_out,  Zout = rout + (s lout || rout_high)    en_out has density vno

with wl, wh and wh2 equal to 2 pi times ``f_low``, ``f_high`` and ``f_high2``. ``f_low`` and
``f_high`` are the band edges, and ``f_high2`` is a pole well above the band.

The input is a network that follows the transistors' admittance across the band: ``rin`` and
``cin`` in parallel, a series RC branch that adds conductance towards 3 GHz, and a series RL branch
that stands for the bias networks below 30 MHz. Note that this branch gives the model's pins a
DC path of ``r_low`` / 2 to ground each, which the circuit does not have, so keep the model's input
AC-coupled as the circuit's. A strong signal lowers the input conductance and the gain through
``e``, the pins' mean square low-passed with ``tau_env``, as the transistors' bias follows a
strong tone. The tanh holds the transistors' third order at -30 dBm. Compile the model with OpenVAF
and load it in ngspice:

.. code-block:: text

   openvaf model/lna.va -o lna.osdi

   .control
   pre_osdi lna.osdi
   .endc
   .model lna_fit lna rin=102.2 cin=0.4396p c_high=0.6073p r_high=109.2 l_low=19.23u r_low=652.2
   + tau_env=200.6n vin_env=0.1584 vgain_env=0.1246 gain_floor=0.415 gain=9.922 f_low=1.453meg
   + f_high=2.036g f_high2=5.288g g3=-6.279 vn=0.6466n f_noise=51.59meg noise_slope=1.36
   + vno=2.653n rout=134.8 lout=11.13n rout_high=49.06
   nlna inp inn outp outn lna_fit

``model/lna_top_model.spice`` wraps the model in a subcircuit named ``lna_top``, so any of the
benches runs on it in place of the transistors. ``model/fit.py`` fits the parameters at each corner
from block simulations of the extracted transistors at that corner, which the ``model`` bench runs
and whose first lines name the fitted points:

- the input admittance, the gain from the pins and the output impedance from 10 MHz to 3 GHz,
  without 80 to 125 MHz and 0.8 to 1.25 GHz;
- the loaded gain at 500 MHz, and the noise figure from 10 MHz to 3 GHz;
- the IIP3 with tones at 300 and 310 MHz, -30 dBm a tone;
- the pins and the load of a settled 500 MHz tone at -10 and -4 dBm, and the settling of the -10
  dBm one from its start.

The points at 100 MHz and 1 GHz, the tones at 900 and 910 MHz and a tone at -14 dBm are left out
of the fit, and the ``model`` and ``model_ac`` benches compare the model with the transistors
there. ``model_ac`` fits and runs the linear part alone, in seconds. Each corner's card is in
``build/signoff/lna/spec/model/CORNER/model_card.spice`` after ``signoff run signoff/lna.toml``,
which gave every figure below.

================================== ========= ========= ========= ========= ==========
Parameter                          tt        ss_hot    ss_cold   ff_cold   ss_hot_low
================================== ========= ========= ========= ========= ==========
``rin`` (Ohm)                      102.2     120.2     114.5     89.9      99.3
``cin`` (fF)                       440       469       470       412       432
``c_high`` (fF)                    607       630       610       568       536
``r_high`` (Ohm)                   109.2     132.1     128.3     88.5      97.5
``l_low`` (uH)                     19.2      23.8      23.6      15.8      16.4
``r_low`` (Ohm)                    652       774       793       594       645
``gain`` (dB)                      19.93     20.47     20.27     18.71     19.04
``f_low`` (MHz)                    1.45      1.13      1.21      1.91      1.92
``f_high`` (MHz)                   2036      1688      1807      2471      2586
``f_high2`` (MHz)                  5288      4379      4536      7084      4773
``tau_env`` (ns)                   201       237       378       140       95
``vin_env`` (V)                    0.158     0.153     0.127     0.156     0.190
``vgain_env`` (V)                  0.125     0.103     0.087     0.117     0.118
``gain_floor``                     0.415     0.510     0.450     0.400     0.580
``g3`` (1/V\ :sup:`2`)             -6.28     -9.62     -7.40     -5.20     -9.84
``vn`` (nV/sqrt(Hz))               0.647     0.768     0.591     0.542     0.717
``f_noise`` (MHz)                  51.6      39.3      59.1      73.9      47.3
``noise_slope``                    1.36      1.32      1.18      1.34      1.58
``vno`` (nV/sqrt(Hz))              2.65      3.29      2.48      1.95      3.11
``rout`` (Ohm)                     134.8     154.3     145.2     114.1     133.2
``lout`` (nH)                      11.1      16.0      14.3      7.3       8.8
``rout_high`` (Ohm)                49.1      55.1      54.7      41.7      42.7
================================== ========= ========= ========= ========= ==========

``gain`` is the voltage gain from the pins to an open output. The model against the
transistors, at the fitted points and at the held-out ones, with the rows that hold each:

=============================================== ========= ========= ========= ========= ==========
Figure, model against transistors               tt        ss_hot    ss_cold   ff_cold   ss_hot_low
=============================================== ========= ========= ========= ========= ==========
Gain into the load, 500 MHz, fitted (dB)        +0.025    +0.017    +0.020    +0.026    +0.026
Noise figure, 500 MHz, fitted (dB)              +0.000    +0.000    +0.001    +0.000    +0.000
IIP3, 300/310 MHz, fitted (dB)                  +0.07     +0.05     +0.03     +0.29     +0.08
Pins at -4 dBm, fitted (dB)                     +0.04     +0.05     -0.02     +0.18     +0.13
Gain from the source, 100 MHz, held out (dB)    +0.018    +0.022    +0.021    +0.013    +0.017
Gain from the source, 1 GHz, held out (dB)      +0.001    +0.058    +0.028    -0.010    -0.009
S11, 100 MHz, held out (dB)                     +0.28     +0.25     +0.30     -0.19     -0.08
S11, 1 GHz, held out (dB)                       -0.22     -0.21     -0.23     -0.14     -0.21
IIP3, 900/910 MHz, held out (dB)                +0.46     +0.82     +1.03     -0.12     +0.42
Gain from the source, -14 dBm, held out (dB)    -0.11     -0.30     -0.22     -0.16     -0.23
Pins at -14 dBm, held out (dB)                  -0.01     +0.02     -0.15     -0.06     -0.03
=============================================== ========= ========= ========= ========= ==========

The rows hold 0.5 dB on gain, pins and IIP3 and 1 dB on S11 at every corner, except the IIP3 at
900 and 910 MHz, which misses at ss_hot and ss_cold and is listed in ``signoff/pending``. The
transistors' IIP3 does not move monotonically with frequency (at ss_cold -1.06, -0.06 and
-1.27 dBm at 300, 600 and 900 MHz), and a cubic at the pins cannot follow it. The three attempts
are in ``runs/model_attempts.md``. At the fitted tones the model's run reads up to 0.29 dB from the
fit, because the 300 ns two-tone record ends before an envelope of 100 to 380 ns has settled.

The model's 1 dB compression point at 500 MHz, from the source, is -13.62, -15.67, -16.74,
-13.38 and -13.72 dBm at the five corners, against -13.05, -14.27, -15.38, -12.55 and -12.66 dBm on
the transistors' ``compression`` bench, so the model compresses up to 1.4 dB early there. Measured
from the pins it is -15.93, -17.44, -18.70, -15.81 and -15.49 dBm, against -15.32, -15.93,
-17.66, -15.27 and -14.52 dBm on the transistors' levels of ``make model-spots``
(``runs/model/spots_p1db_CORNER.csv``). At -10 dBm the transistors take
most of their compression within 10 ns and follow the last 0.3 to 0.4 dB with the bias, while the
model puts all of it on the envelope, so a blocker that switches on reaches its full compression
in the model only after a few ``tau_env``.

The model leaves out the common mode (each pin sees half the differential impedance to ground),
the pins' and outputs' DC levels, the reverse transfer, the supply and any expansive
nonlinearity. Its noise sources are uncorrelated, so it gives the noise figure for a 100 Ohm
source and not for other source impedances.

Long records on the model
-------------------------

The records that are too long for the transistors run on the model, at every corner, with
``make model-records``. Each writes a small CSV to ``runs/model/`` whose first lines name the
fitted points, the command and the model card that made it: ``sweep_CORNER.csv`` (gain, S11 and
noise figure from 10 MHz to 3 GHz), ``iip3_CORNER.csv`` (tone pairs f and f + 10 MHz at -30 dBm
per tone, f from 100 MHz to 1 GHz) and ``p1db_CORNER.csv`` (one tone at 500 MHz from -40 to +5
dBm). A point that fails is kept as a row with its reason, and none failed in the committed run
of this revision. The headline figures of that run, on the model, from 100 MHz to 1 GHz:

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
transistors, are taken. Gain is from the pins to the mixer load, IIP3 uses -30 dBm a tone, and the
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
