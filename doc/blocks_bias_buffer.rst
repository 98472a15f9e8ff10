Bias and output buffer
======================

The LNA takes its currents from ``cgm_bias``, a constant-gm beta multiplier, and drives the mixer through ``sf_buffer``, a pair of AC-coupled PMOS source followers. Both are hand-written subcircuits in ``circuits/cgm_bias.spice`` and ``circuits/sf_buffer.spice``, each with a block testbench of its own in ``benches/blocks/``.

Constant-gm bias
----------------

Ports
~~~~~

======== =========================================================================
Port     Function
======== =========================================================================
``vbn``  Gate and drain of the diode-connected N unit (nfet_01v8, w=8 l=0.2)
``vbp``  Gate and drain of the diode-connected P unit (pfet_01v8, w=8 l=0.5)
``vdd``  Supply, 1.71 to 1.89 V
``vss``  Ground
======== =========================================================================

Every N unit and P unit in the LNA mirrors these two outputs, and both carry 50 uA at the typical corner. The outputs drive only gates, so you can load them with capacitance alone.

Design
~~~~~~

The multiplier is the usual pair of NMOS branches under a 1:1 PMOS mirror. M1 is diode-connected, and M2, made of K = 4 copies of M1, has the res_high_po resistor R in its source. At 50 uA the pair runs in weak to moderate inversion, where the loop settles at

.. math::

   V_R = n U_T \ln K, \qquad I = \frac{n U_T \ln K}{R}, \qquad g_{m1} = \frac{I}{n U_T} = \frac{\ln K}{R}

and in strong inversion the same loop gives g_m1 = 2(1 - 1/sqrt(K))/R. In either case g_m1 R is a constant. The simulated V_R is 59 mV at typical, and the N unit's gm R is 0.91 to 0.94 across the four corners, between the two limits. The current itself follows the absolute temperature and the resistor, so it falls to 36 uA at the slow cold corner while the gm holds.

M1 and M2 have the N unit's W/L of 40 but a length of 1 um. With l=0.2 the 0.3 V difference between the drains of M1 and M2 at 1.71 V changes the effective K through DIBL, and gm R fell by about 10 % at the slow cold corner. With l=1 the N unit's gm R stays within 3 % of its typical value.

The output legs copy the multiplier's current once more. A copy of the PMOS mirror feeds a diode-connected N unit that is ``vbn``, and a copy of M1 pulls the current from a diode-connected P unit that is ``vbp``. The legs keep the 40 and 60 gate loads and the decoupling capacitors outside the multiplier's loop.

The start-up leg is an inverter on the multiplier's NMOS gate. While that gate is low, the weak pull-up (w=0.42 l=10) lifts the inverter output, and the injector pulls the PMOS gate down until the loop runs. Once it runs, the inverter output sits near 5 mV and the leg draws under 0.1 uA.

A 0.5 pF MIM capacitor is placed on ``vbn`` to ``vss`` and another on ``vbp`` to ``vdd``. The one on ``vbp`` holds the P units' source-gate voltage when ``vdd`` steps, and both filter the mirror noise before the distribution resistors. The time constant of each output leg stays below 10 ns with them, which is short against the supply ramps.

No cascode is used. The diode-connected PMOS of the multiplier needs 1.35 V at the slow cold corner, which leaves 0.36 V at 1.71 V for M2 and R, and a cascode on the other branches alone would unbalance the mirror. The N unit current moves by 1.7 % per 100 mV of supply at typical, which is small next to its process and temperature spread.

Sizes
~~~~~

=================== ============================ ==========================================
Device              Size                         Reason
=================== ============================ ==========================================
mp1, mp2, output    2 x pfet w=8 l=1 each        Vsg 1.35 V at slow cold, 1:1 mirror
M1                  nfet w=40 l=1 nf=5           N unit's W/L, low DIBL
M2                  4 x nfet w=40 l=1 nf=5       K = 4
R                   res_high_po w=2 l=5.9        1.16 kOhm, 50 uA at typical
N unit leg          nfet w=8 l=0.2               The N unit
P unit leg          nfet w=40 l=1 nf=5, pfet     Copy of M1 into the P unit (w=8 l=0.5)
Start-up            pfet w=0.42 l=10, 2 x nfet   Under 0.1 uA when running
                    w=1 l=1
Decoupling          2 x MIM 16 x 16 um           0.5 pF on each output
=================== ============================ ==========================================

Results
~~~~~~~

The testbenches load ``vbn`` with 40 N units and ``vbp`` with 60 P units. The N unit and P unit that report the currents have their drains held at ``vbn`` and ``vbp``. ``start_us`` is the time after the supply crosses 90 % of its final value at which the N unit's current last enters its ±5 % band, and zero when it is already inside. The block must reach its band within 1 us.

========================= ======= ======== ======== ========
Figure                    tt      ss hot   ss cold  ff cold
========================= ======= ======== ======== ========
N unit current (uA)       50.4    48.6     36.1     52.0
N unit gm (mS)            0.808   0.695    0.712    0.958
R (kOhm)                  1.158   1.347    1.277    0.972
N unit gm R               0.936   0.937    0.909    0.931
P unit current (uA)       49.9    48.1     34.8     51.4
Start-up leg (uA)         0.083   0.060    0.009    0.091
Block current (uA)        202     194      144      208
start_us, 1 us ramp       0       0        0        0
start_us, 50 us ramp      0       0        0        0
========================= ======= ======== ======== ========

The current is within its band 40 to 80 ns before the 90 % crossing on the 1 us ramp and 0.3 to 1.9 us before it on the 50 us ramp. The transient from zero supply ends on the same currents as the operating point at every corner, so the block has one running state.

Source-follower buffer
----------------------

Ports
~~~~~

========= ======================================================================
Port      Function
========= ======================================================================
``inp``   Core output, positive side, 1.0 to 1.4 V DC
``inn``   Core output, negative side
``outp``  Mixer input, positive side
``outn``  Mixer input, negative side
``vbn``   Not used, kept for the common bias port list
``vbp``   P unit bias from ``cgm_bias``
``vdd``   Supply
``vss``   Ground
========= ======================================================================

Design
~~~~~~

Each side is a pfet_01v8 follower in its own n-well with the body on the source, so there is no body effect. The input is coupled through a MIM capacitor Cc, and the gate is biased to ``vss`` through a res_high_po resistor Rg. The output then sits one Vsg above ground (0.84 to 1.02 V), which leaves the most room for the current source at 1.71 V. The high threshold of pfet_01v8 keeps the follower saturated with its gate 0.35 V below its drain. The current source is 28 P units mirrored from ``vbp``.

The figures follow from

.. math::

   A = \frac{C_c}{C_c + C_g} \cdot \frac{g_m}{g_m + g_{ds} + G_L}, \qquad
   f_{high} \approx \frac{g_m}{2 \pi (C_L + C_{db} + C_{gs})}, \qquad
   f_{low} = \frac{1}{2 \pi R_g C_c}

with C_g the follower's gate capacitance (Cgd plus the bootstrapped part of Cgs), G_L = 0.1 mS per side and C_L = 500 fF. The headroom condition is vdd - (Vsg + 0.35 V) above the P units' Vdsat.

The output pole sets the follower's width. A wider device adds drain junction and Cgs faster than gm, and the -3 dB frequency peaks near w=200 at l=0.15. At 1.3 mA per side that peak is 2.9 GHz at the slow hot corner, so 28 units (1.37 mA at typical) are used to reach 3 GHz. A length of 0.18 um would halve the follower's gds and cut the loss to 0.7 to 0.9 dB, but it brings the slow hot bandwidth down to 2.85 GHz.

The follower's 20 fingers share their diffusions, and the P units are drawn in pairs that share a drain stripe. The netlist gives these devices half of the single-finger drain area, so the layout must keep both arrangements.

Sizes
~~~~~

=================== ============================ ==========================================
Device              Size                         Reason
=================== ============================ ==========================================
Cc                  MIM 27 x 27 um (1.46 pF)     0.2 dB divider loss against Cg
Rg                  res_high_po w=0.35 l=88      88 kOhm, f_low 1.2 MHz at typical
Follower            pfet w=200 l=0.15 nf=20      gm 12.4 mS, widest useful for f_high
Current source      28 P units per side          1.37 mA per side at typical
=================== ============================ ==========================================

Results
~~~~~~~

The AC testbench drives the buffer through 250 Ohm per side from a differential source at 1.2 V and loads it with the mixer load. Gain is taken from the source voltage, so the loading of the core's output counts. The input capacitance is taken from the input admittance at 500 MHz. The noise is referred to the differential input with noiseless source resistors, and its share of the LNA's noise factor assumes 18 dB of core gain and a 100 Ohm differential source at 290 K. The DC margins come from the operating point, and the swing margins are the least over five periods of a 0.35 V peak tone per side.

=============================== ======= ======== ======== ========
Figure                          tt      ss hot   ss cold  ff cold
=============================== ======= ======== ======== ========
Gain at 500 MHz (dB)            -1.36   -1.08    -1.03    -1.83
f_low (MHz)                     1.20    0.94     1.00     1.60
f_high (MHz)                    3402    3011     3163     3871
Supply current (mA)             2.73    2.63     1.86     2.81
Input capacitance (fF)          33.9    33.2     32.1     36.5
HD3 at 0.3 V peak (dBc)         -62.0   -58.6    -51.2    -66.5
Input noise (nV/rtHz)           2.71    3.05     2.31     2.34
Noise factor share              0.073   0.092    0.053    0.054
Follower margin, DC (V)         0.68    0.63     0.89     0.74
Source margin, DC (V)           0.66    0.58     0.48     0.74
Follower margin, swing (V)      0.38    0.32     0.58     0.46
Source margin, swing (V)        0.36    0.27     0.17     0.46
=============================== ======= ======== ======== ========

The gain loss is within 1.5 dB at the slow hot corner, where it is budgeted, but reaches 1.83 dB at the fast cold corner, where the follower's gds is highest. The noise is dominated by the followers (60 %) and the current sources (37 %), and its share of the noise factor is 0.073 at typical against 0.05 in the budget. Note that neither the n-well capacitance of the followers (about 30 fF per side, on the output) nor wiring is in the netlist, so extraction will lower f_high.

Running the testbenches
-----------------------

Each testbench loads the typical models with its ``.lib`` line and sets ``vdd`` ahead of it, so a corner header put in place of that line overrides both the models and the supply. You run the typical corner from ``benches/blocks`` as is:

.. code-block:: sh

   cd benches/blocks
   ngspice -b cgm_bias_op.sp

For the other corners, you replace the ``.lib`` line with a header that loads SKY130's models at the corner and sets ``.temp`` and ``vdd``, and feed the result to ngspice:

.. code-block:: sh

   cd benches/blocks
   sed 's#^\.lib .*#.include /path/to/ss_hot.spice#' cgm_bias_op.sp | ngspice -b

At the slow corners ngspice writes the model's parameter warnings to ``bsim4v5.out`` in the directory it runs in. That file is not a result and can be deleted.

Every figure above was made this way, one run per testbench and corner:

====================== ================================================= ========
Testbench              Figures                                           Run time
====================== ================================================= ========
``cgm_bias_op.sp``     ``in_ua``, ``gm_n_ms``, ``ip_ua``,                2 s
                       ``startup_ua``, ``idd_ua``, ``gm_r``
``cgm_bias_start.sp``  ``start_us_1us``, ``start_us_50us``               3 s
``sf_buffer_ac.sp``    ``gain_db``, ``f_low_mhz``, ``f_high_mhz``,       2 s
                       ``idd_ma``, ``cin_ff``, ``sat_*_v``,
                       ``vn_in_nv``, ``f_share``
``sf_buffer_tran.sp``  ``hd3_dbc``, ``sat_follower_v``,                  20 s
                       ``sat_source_v``
====================== ================================================= ========

A testbench that fails to reach the running state, or whose measurement keeps its starting value, prints an error and exits with a non-zero status.
