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
``inp, inn``   input     RF input from a 100 Ohm differential source. The pins sit near 0.31 V at tt
                         and must be AC-coupled off chip.
``outp, outn`` output    To the mixer input, DC-coupled, about 0.87 V at tt.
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

Connecting the LNA
------------------

Connect ``vdd`` and ``vss`` and the IP biases itself. The constant-gm bias has its own start-up
circuit, and the core current settles within 0.80 us of the supply reaching 90 % of its final
value on a 1 us or a 50 us ramp (``startup`` row). There is no enable and no bias pin.

Couple the source to ``inp`` and ``inn`` through capacitors, because the pins carry the DC level
that the replica sets for the sinks and the pair. The benches use 1 nF a side, which puts the
fixture's corner well below 100 MHz. The outputs are the followers' sources at about 0.87 V at tt (``make blocks``),
and the mixer can take them directly or through its own coupling capacitors. The followers' output impedance rises with frequency (the model's ``rout``,
``lout`` and ``rout_high`` below), so a heavier capacitive
load than the specified one lowers the upper band edge.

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
Model gain against the transistors at 500 MHz       at most 0.5 dB   0.026 dB   0.027 dB (ss_hot_low)
=================================================== ================ ========== ==========================

The noise figure is specified at 500 MHz. Across the band it rises towards both edges, and the
project's own limit of 4.5 dB from 100 MHz to 1 GHz is missed at ss_hot (4.58 dB at 100 MHz,
4.63 dB at 1 GHz) and at ss_hot_low (4.85 and 4.66 dB). At 100 MHz the rise is M1's flicker
noise, and at 1 GHz it is the buffer's noise as the core's gain falls. The README's noise table
gives the figure at 100 MHz, 500 MHz and 1 GHz at every corner. The stretch rows are missed: the
noise figure at tt is 3.69 dB against 3 dB, and S11 is -10.53 dB against -12 dB.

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

   Zin  = rin || cin                                   differential input impedance
   Sn   = vn^2 (1 + (f_noise / f)^noise_slope)         input-referred noise at the pins
   vc   = vsat tanh(vin / vsat),  vsat^2 = -1 / (3 g3)
   A(s) = gain (s / wl) / (1 + s / wl) / (1 + s / wh) / (1 + s / wh2)
   vb   = A(s) vc
   vout = vb / (1 + (vb / vout_max)^(2 sharpness))^(1 / (2 sharpness)) + en_out
   Zout = rout + (s lout || rout_high)                 en_out has density vno

with wl, wh and wh2 equal to 2 pi times ``f_low``, ``f_high`` and ``f_high2``. ``f_low`` and
``f_high`` are the band edges, and ``f_high2`` is a pole well above the band.

The input compresses as a tanh whose cubic term is ``g3``, and the output stops at ``vout_max``,
as the followers' swing does. The output limit has no cubic term, and ``g3`` is fitted with the
limit in place, so the model gives the transistors' IIP3 at -30 dBm per tone and their load
amplitude at -10 and -4 dBm. Compile the model with OpenVAF and load it in ngspice:

.. code-block:: text

   openvaf model/lna.va -o lna.osdi

   .control
   pre_osdi lna.osdi
   .endc
   .model lna_fit lna rin=98.56 cin=0.9775p gain=9.964 f_low=1.458meg f_high=2.043g
   + f_high2=5.277g g3=-5.839 vout_max=1.007 sharpness=2.2
   + vn=0.6077n f_noise=52.36meg noise_slope=1.42 vno=3.435n
   + rout=134.9 lout=11.23n rout_high=49.84
   nlna inp inn outp outn lna_fit

``model/lna_top_model.spice`` wraps the model in a subcircuit named ``lna_top``, so any of the
benches runs on it in place of the transistors. The parameters are fitted per corner by
``model/fit.py`` from block simulations of the extracted transistors at that corner, which the
``model`` bench runs: an AC sweep of the loaded, unloaded and output-driven LNA, a noise sweep
from 10 MHz to 3 GHz, a two-tone run at -30 dBm per tone and single-tone runs at 500 MHz at -10
and -4 dBm. Each corner's model card is written
to ``build/signoff/lna.sim.model/spec/model/CORNER/model_card.spice``. The table below is from
``signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff``, the first
step of ``make model-records``.

================================== ========= ========= ========= ========= ==========
Parameter                          tt        ss_hot    ss_cold   ff_cold   ss_hot_low
================================== ========= ========= ========= ========= ==========
``rin`` (Ohm)                      98.6      114.0     109.3     87.7      96.8
``cin`` (fF)                       977       1018      1003      919       907
``gain`` (dB)                      19.97     20.50     20.30     18.75     19.08
``f_low`` (MHz)                    1.46      1.13      1.21      1.91      1.92
``f_high`` (MHz)                   2043      1693      1813      2479      2596
``f_high2`` (MHz)                  5277      4367      4525      7076      4761
``g3`` (1/V\ :sup:`2`)             -5.84     -6.99     0.00      -1.69     -9.99
``vout_max`` (V)                   1.007     1.019     0.968     0.931     1.038
``sharpness``                      2.20      1.90      1.50      1.65      2.10
``vn`` (nV/sqrt(Hz))               0.608     0.752     0.579     0.484     0.642
``f_noise`` (MHz)                  52.4      36.0      53.3      81.0      51.8
``noise_slope``                    1.42      1.44      1.28      1.40      1.64
``vno`` (nV/sqrt(Hz))              3.44      3.74      2.89      2.87      4.18
``rout`` (Ohm)                     134.9     154.6     145.4     114.1     133.2
``lout`` (nH)                      11.2      16.1      14.4      7.3       8.9
``rout_high`` (Ohm)                49.8      55.9      55.5      42.3      43.4
Gain into the load, transistors    19.681    20.086    19.943    18.557    18.863
Gain into the load, model          19.708    20.105    19.965    18.584    18.891
IIP3 at -30 dBm, transistors (dBm) 0.02      -2.38     -1.14     1.08      -1.87
IIP3 at -30 dBm, model (dBm)       -0.08     -2.44     -2.89     0.98      -1.93
Load amplitude at -4 dBm, trans.   1.214 V   1.220 V   1.171 V   1.089 V   1.185 V
Load amplitude at -4 dBm, model    1.210 V   1.216 V   1.170 V   1.092 V   1.180 V
Model P1dB at 500 MHz (dBm)        -12.85    -14.36    -14.80    -12.57    -12.79
================================== ========= ========= ========= ========= ==========

``gain`` is the voltage gain from the pins to an open output, and the gain rows are into the
mixer load at 500 MHz. The noise figure at 500 MHz is held exactly by the fit, and the model
equals the transistors there to 0.0001 dB at every corner. At ss_cold the fit's ``g3`` is zero:
the output limit alone gives more IM3 at -30 dBm than the transistors do, so the model's IIP3
there is 1.75 dB below theirs and pessimistic.

The model leaves out the common mode (each pin sees half the differential impedance to ground),
the pins' and outputs' DC levels, the reverse transfer, the supply and any expansive
nonlinearity. Its noise sources are uncorrelated, so it gives the noise figure for a 100 Ohm
source and not for other source impedances.

Long records on the model
-------------------------

The records that are too long for the transistors run on the model, at every corner, with
``make model-records``. Each writes a small CSV to ``runs/model/`` whose first lines name the
command and the model card that made it: ``sweep_CORNER.csv`` (gain, S11 and noise figure from
10 MHz to 3 GHz), ``iip3_CORNER.csv`` (tone pairs f and f + 10 MHz at -30 dBm per tone, f from
100 MHz to 1 GHz) and ``p1db_CORNER.csv`` (one tone at 500 MHz from -40 to +5 dBm). A point that
fails is kept as a row with its reason, and none failed in the committed run of this revision.
The headline figures of that run, on the model, from 100 MHz to 1 GHz:

========================================= ========= ========= ========= ========= ==========
Figure (model)                            tt        ss_hot    ss_cold   ff_cold   ss_hot_low
========================================= ========= ========= ========= ========= ==========
Gain, least to greatest (dB)              18.82 to  18.80 to  18.82 to  18.03 to  18.23 to
                                          19.90     20.43     20.23     18.70     19.02
Worst S11 (dB)                            -10.70    -9.67     -10.02    -11.44    -11.36
Greatest noise figure (dB)                4.17      4.53      3.60      3.96      4.76
IIP3 at 100 MHz and at 1 GHz (dBm)        -0.93,    -3.07,    -3.55,    0.02,     -2.44,
                                          0.65      -1.21     -0.41     2.24      -1.48
Input 1 dB compression at 500 MHz (dBm)   -12.85    -14.36    -14.80    -12.56    -12.80
========================================= ========= ========= ========= ========= ==========

The compression point is the available power at which the load voltage over half the source's
open-circuit voltage has fallen 1 dB, so a change of the match with level counts too.

``make model-spots`` checks one spot of each record against the extracted transistors at tt and
writes ``runs/model/spots.md``. The differences, model minus transistors, are:

=============================== ================ ============ ============ ==========
Record                          Point            Model        Transistors  Difference
=============================== ================ ============ ============ ==========
Gain                            100 MHz          19.90 dB     19.90 dB     +0.003 dB
Gain                            1 GHz            18.82 dB     18.83 dB     -0.007 dB
Gain                            2 GHz            15.53 dB     14.85 dB     +0.68 dB
S11                             100 MHz          -30.1 dB     -31.0 dB     +0.96 dB
S11                             1 GHz            -10.70 dB    -11.21 dB    +0.50 dB
S11                             2 GHz            -5.7 dB      -8.0 dB      +2.35 dB
Noise figure                    100 MHz          4.18 dB      4.26 dB      -0.08 dB
Noise figure                    1 GHz            3.91 dB      3.94 dB      -0.03 dB
Noise figure                    2 GHz            5.08 dB      5.16 dB      -0.08 dB
IIP3                            900 and 910 MHz  0.53 dBm     0.36 dBm     +0.17 dB
Input 1 dB compression          500 MHz          -12.85 dBm   -13.13 dBm   +0.28 dB
=============================== ================ ============ ============ ==========

The model's input is a resistance and a capacitance fitted at 500 MHz, so its S11 is worse than
the transistors' towards 1 GHz (by 0.50 dB at tt) and its worst in-band S11 on the model
(-9.67 dB at ss_hot) is not the circuit's. Read the match from the transistors' curves above.
Above the band the model's gain runs high (0.68 dB at 2 GHz), because the followers' output
impedance turns capacitive there and the model's does not.
