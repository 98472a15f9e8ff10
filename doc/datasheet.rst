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
``layout/lna_core.py`` (97.8 by 172.6 um, 0.017 mm\ :sup:`2`). The bias, the replica and the
buffer are schematics with estimated wire loads.

Ports
-----

============== ========= ============================================================================
Port           Direction Function
============== ========= ============================================================================
``inp, inn``   input     RF input from a 100 Ohm differential source. The pins sit near 0.31 V at tt
                         and must be AC-coupled off chip.
``outp, outn`` output    To the mixer input, DC-coupled, about 0.88 V at tt.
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
Supply current                  6.7 mA at tt (12.06 mW at 1.8 V)
=============================== ===============================================================

Connecting the LNA
------------------

Connect ``vdd`` and ``vss`` and the IP biases itself. The constant-gm bias has its own start-up
circuit, and the core current settles within 0.46 us of the supply reaching 90 % of its final
value on a 1 us or a 50 us ramp (``startup`` row). There is no enable and no bias pin.

Couple the source to ``inp`` and ``inn`` through capacitors, because the pins carry the DC level
that the replica sets for the sinks and the pair. The benches use 1 nF a side, which puts the
fixture's corner well below 100 MHz. The outputs are the followers' sources at about 0.88 V at tt,
and the mixer can take them directly or through its own coupling capacitors. The followers'
output impedance is about 151 + 21j Ohm differential at 500 MHz at tt, so a heavier capacitive
load than the specified one lowers the upper band edge.

Performance
-----------

Every figure in this table comes from ``signoff run signoff/lna.toml``, run by ``.ci/run`` on a
clean clone, with ``lna_core`` extracted from its layout and the other blocks as schematics. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, resistors
and capacitors high), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C, low). The noise
figure is referred to a source at 290 K at every corner.

=================================================== ================ ========== ==========================
Figure                                              Limit            tt         Worst
=================================================== ================ ========== ==========================
Gain at 500 MHz, pins to mixer load                 at least 13 dB   20.5 dB    19.4 dB (ff_cold)
Lower -3 dB edge                                    at most 100 MHz  3.0 MHz    3.9 MHz (ff_cold)
Upper -3 dB edge                                    at least 1 GHz   1368 MHz   1131 MHz (ss_hot)
S11, 100 MHz to 1 GHz                               at most -9 dB    -10.46 dB  -10.46 dB (tt)
Noise figure at 500 MHz                             at most 4.5 dB   3.88 dB    4.31 dB (ss_hot)
Noise figure with the drawn gate resistance                          3.96 dB    4.40 dB (ss_hot)
IIP3, tones at 300 and 310 MHz                      at least -8 dBm  0.05 dBm   -2.35 dBm (ss_hot)
IM3 slope, per 5 dB step                            2.7 to 3.3       2.96, 3.00 3.17 (ss_hot)
Pair loop gain at DC                                at most 0.75     0.18       0.18
Rollett K, 10 MHz to 10 GHz                         at least 1       21.4       20.9 (ss_hot)
abs(Delta), 10 MHz to 10 GHz                        at most 1        0.69       0.72 (ss_hot)
Start-up after 90 % of the supply ramp              at most 2 us     0.32 us    0.46 us (ss_cold)
Power                                               at most 15 mW    12.06 mW
Gain over 30 mismatch samples                       at least 13 dB              20.0 dB (tt)
Model gain against the transistors at 500 MHz       at most 0.5 dB   0.017 dB   0.021 dB (ff_cold)
=================================================== ================ ========== ==========================

The noise
figure is specified at 500 MHz only. Across the band it rises towards both edges. From 500 to 100 MHz at tt the noise
factor's excess grows from 1.44 to 1.95, about half of it in the gate-bias resistors (0.02 to
0.26) and most of the rest in M1 (0.39 to 0.60), in a run of the noise bench moved to 100 MHz by
hand on the extracted tt netlist. In the transistors' sweep of the model bench it is over 4.5 dB
at ss_hot below 163 MHz and above 783 MHz (4.85 dB at 100 MHz and 4.72 dB at 1 GHz), at tt below
118 MHz and at ff_cold below 107 MHz. The stretch rows are missed: the noise
figure at tt is 3.88 dB against 3 dB, and S11 is -10.46 dB against -12 dB.

Curves
------

.. figure:: img/response.png

   Gain and S11 against frequency at the four corners, extracted core, from ``signoff sim
   signoff/lna.toml ac --samples 0``.

.. figure:: img/noise.png

   Noise figure against a 290 K source from 100 MHz to 1 GHz at the four corners, extracted core,
   from the transistors' sweep in ``signoff sim signoff/lna.toml model --samples 0``.

.. figure:: img/twotone.png

   Two-tone output against input power per tone at 300 and 310 MHz, with lines of slope 1 and 3
   through the three levels and their crossing (IIP3), extracted core, from ``signoff sim
   signoff/lna.toml twotone --samples 0``. The crossing averages the three levels, so it differs
   from the sign-off's IIP3, which is the worst single level (-2.35 dBm at ss_hot).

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
   .model lna_fit lna rin=90.22 cin=1.137p gain=11.15 f_low=3.577meg f_high=1.627g
   + f_high2=5.847g g3=-7.168 vout_max=1.126 sharpness=2.9
   + vn=0.6559n f_noise=62.59meg noise_slope=1.68 vno=2.632n
   + rout=134.9 lout=11.51n rout_high=42.99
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

================================== ========= ========= ========= =========
Parameter                          tt        ss_hot    ss_cold   ff_cold
================================== ========= ========= ========= =========
``rin`` (Ohm)                      90.2      103.4     98.7      82.2
``cin`` (fF)                       1137      1184      1154      1063
``gain`` (dB)                      20.94     21.45     21.24     19.67
``f_low`` (MHz)                    3.58      2.86      3.04      4.55
``f_high`` (MHz)                   1627      1325      1415      2029
``f_high2`` (MHz)                  5847      4909      5095      7624
``g3`` (1/V\ :sup:`2`)             -7.17     -9.06     -6.17     -5.80
``vout_max`` (V)                   1.126     1.123     1.108     1.108
``sharpness``                      2.90      2.25      1.85      2.05
``vn`` (nV/sqrt(Hz))               0.656     0.773     0.600     0.557
``f_noise`` (MHz)                  62.6      47.7      59.2      85.5
``noise_slope``                    1.68      1.70      1.58      1.64
``vno`` (nV/sqrt(Hz))              2.63      2.92      2.26      2.18
``rout`` (Ohm)                     134.9     154.6     145.4     114.0
``lout`` (nH)                      11.5      16.7      14.8      7.4
``rout_high`` (Ohm)                43.0      47.8      47.5      36.8
Gain into the load, transistors    20.518    20.815    20.688    19.390
Gain into the load, model          20.535    20.819    20.696    19.411
IIP3 at -30 dBm, transistors (dBm) 0.15      -1.88     -1.44     1.02
IIP3 at -30 dBm, model (dBm)       0.11      -1.92     -1.47     1.00
Load amplitude at -4 dBm, trans.   1.364 V   1.343 V   1.311 V   1.275 V
Load amplitude at -4 dBm, model    1.357 V   1.332 V   1.307 V   1.271 V
Model P1dB at 500 MHz (dBm)        -11.75    -13.50    -13.65    -11.37
================================== ========= ========= ========= =========

``gain`` is the voltage gain from the pins to an open output, and the gain rows are into the
mixer load at 500 MHz. The noise figure at 500 MHz is held exactly by the fit, and the model
equals the transistors there to 0.0001 dB at every corner.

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
fails is kept as a row with its reason, and none failed in the committed run. The headline
figures of that run, on the model, from 100 MHz to 1 GHz:

========================================= ========= ========= ========= =========
Figure (model)                            tt        ss_hot    ss_cold   ff_cold
========================================= ========= ========= ========= =========
Gain, least to greatest (dB)              19.31 to  19.07 to  19.14 to  18.63 to
                                          20.87     21.36     21.16     19.60
Worst S11 (dB)                            -9.77     -9.02     -9.40     -10.36
Greatest noise figure (dB)                4.62      4.78      3.82      4.55
IIP3 at 100 MHz and at 1 GHz (dBm)        -0.25,    -2.35,    -1.96,    0.79,
                                          0.60      -1.06     -0.01     1.56
Input 1 dB compression at 500 MHz (dBm)   -11.76    -13.52    -13.65    -11.37
========================================= ========= ========= ========= =========

The compression point is the available power at which the load voltage over half the source's
open-circuit voltage has fallen 1 dB, so a change of the match with level counts too.

``make model-spots`` checks one spot of each record against the extracted transistors at tt and
writes ``runs/model/spots.md``. The differences, model minus transistors, are:

=============================== ================ ============ ============ ==========
Record                          Point            Model        Transistors  Difference
=============================== ================ ============ ============ ==========
Gain                            100 MHz          20.87 dB     20.87 dB     +0.003 dB
Gain                            1 GHz            19.31 dB     19.31 dB     +0.004 dB
Gain                            2 GHz            15.51 dB     14.77 dB     +0.75 dB
S11                             100 MHz          -24.2 dB     -27.8 dB     +3.6 dB
S11                             1 GHz            -9.77 dB     -10.46 dB    +0.69 dB
S11                             2 GHz            -5.0 dB      -7.7 dB      +2.7 dB
Noise figure                    100 MHz          4.62 dB      4.70 dB      -0.08 dB
Noise figure                    1 GHz            4.13 dB      4.14 dB      -0.01 dB
Noise figure                    2 GHz            5.29 dB      5.36 dB      -0.06 dB
IIP3                            900 and 910 MHz  0.51 dBm     0.71 dBm     -0.20 dB
Input 1 dB compression          500 MHz          -11.76 dBm   -11.94 dBm   +0.18 dB
=============================== ================ ============ ============ ==========

The model's input is a resistance and a capacitance fitted at 500 MHz, so its S11 is worse than
the transistors' towards 1 GHz (by 0.69 dB at tt) and its worst in-band S11 on the model
(-9.02 dB at ss_hot) is not the circuit's. Read the match from the transistors' curves above.
Above the band the model's gain runs high (0.75 dB at 2 GHz), because the followers' output
impedance turns capacitive there and the model's does not.
