* Gate-bias replica of the common-gate device

.subckt gate_replica vg1 vcas vbn vbp vdd vss

* Replica current: a local P mirror at a low current density, fed by a copy of the N unit
* The mirror is local, not a copy of vbp, because vbp's units run at a high overdrive for the
* buffer's noise and would leave too little headroom under vg1 at 85 C with low resistors.
xmln pl vbn nln vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ N unit copy, 69 uA at tt
xrln nln vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ N unit degeneration
xpl0 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four diode units at 17 uA each
xpl1 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl2 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl3 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1a vg1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five copies, 86 uA at tt
xmp1b vg1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1c vg1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1d vg1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1e vg1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Two fingers of M1, diode-connected, at 43 uA a finger against M1's 51 uA
xmr1a vg1 vg1 nx1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1b vg1 vg1 nx1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input level
xrx1 nx1 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.8 $ 5.3 kOhm at 86 uA puts the pins near 0.43 V at tt, above the sinks' 0.19 V of degeneration

* Cascode bias: a drop below the supply, pulled by a copy of the N unit and by a sink that follows the threshold
* The drop sits below the supply, not above a replica stack, because vcas must be about 1.55 V
* and no P source saturates above it at 1.71 V.
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=1.41 l=2.50 $ 0.85 kOhm, 0.07 V below the supply at tt and, with the sink's 17 uA, 0.09 V at ss hot, so M1 follows the raised pins
xmcas vcas vbn ncas vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ N unit copy
xrncas ncas vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ N unit degeneration

* Threshold sink: at fast transistors and 85 C, M1c's Vgs is about 75 mV lower than at the slow hot corner, which
* lifts its source and takes its margin at the two-tone trough. 32 short fingers in weak inversion sit on a gate
* level made by two P-unit copies in a resistor, which holds no threshold: at fast transistors and 85 C they carry
* four times their current at the slow ones (69 against 17 uA) and pull vcas 53 mV lower, where M1 has room to
* give. At 27 C they carry 3 uA and at -40 C nothing.
xps0 gs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two copies of the P unit, 97 uA at tt, not of pl, whose error also moves vg1 and would add to it in M1's margin
xps1 gs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs gs vss vss sky130_fd_pr__res_high_po w=1.41 l=22.3 $ 5.4 kOhm, 0.52 V at tt and 0.58 V at 85 C; the sink's gates draw nothing from it
xxs0 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M1c's length, so that the process moves their threshold as it moves M1c's; 17 uA in all at ss hot
xxs1 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs2 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs3 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs4 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs5 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs6 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs7 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs8 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs9 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs10 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs11 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs12 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs13 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs14 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs15 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs16 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs17 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs18 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs19 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs20 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs21 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs22 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs23 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs24 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs25 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs26 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs27 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs28 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs29 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs30 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxs31 vcas gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bypass: the gate lines of M1 and M1c are AC ground
xcvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gate_replica
