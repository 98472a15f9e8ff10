* Constant-gm bias
.subckt cgm_bias vbn vbp vdd vss

* Multiplier mirror
xmp1a ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 keeps Vsg at 1.35 V at ss cold, leaving 0.36 V for m2 and R at 1.71 V
xmp1b ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second half of mp1
xmp2a pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, same size as mp1 for a 1:1 loop
xmp2b pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second half of mp2

* Multiplier pair, K = 4
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ W/L 40, gm/ID about 16 at 50 uA, l=1 for low DIBL
xm2a pg ng nr vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ K = 4 copies of m1, gm R of m1 = 0.91 to 0.94
xm2b pg ng nr vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ copy 2 of 4
xm2c pg ng nr vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ copy 3 of 4
xm2d pg ng nr vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ copy 4 of 4
xr nr vss vss sky130_fd_pr__res_high_po w=2 l=5.9 $ 1.18 kOhm, sets 50 uA from n UT ln(K) = 58 mV

* Start-up
xsp su ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.1 uA once running
xsn su ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds su near 5 mV once ng is up
xsi pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pg down while ng is low

* N unit output leg: three half copies of mp1, 75 uA
xon1 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of half of mp1
xon2 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second copy
xon3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ third copy
* The N unit is one degenerated finger, the same as each finger of the core's pair and sinks
xnu vbn vbn nus vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ N unit diode
xrnu nus vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ 2.86 kOhm, gm R near 3.1 at 75 uA, so the pair and sinks make little more noise than their resistors
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds vbn during supply steps and filters mirror noise

* P unit output leg
xop vbp ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ copy of m1, 1:1
xpu vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit diode, W/L 5.7 for a low gm/ID, so its copies in the buffer make little noise
xcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF to vdd, so P unit Vsg holds when vdd steps

.ends cgm_bias
