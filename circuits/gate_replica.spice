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

* Cascode bias: a fixed drop below the supply, pulled by a copy of the N unit
* The drop sits below the supply, not above a replica stack, because vcas must be about 1.55 V
* and no P source saturates above it at 1.71 V.
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=1.41 l=3.35 $ 1.05 kOhm at 83 uA, 0.09 V below the supply at tt, so M1 follows the raised pins
xmcas vcas vbn ncas vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ N unit copy
xrncas ncas vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ N unit degeneration

* Bypass: the gate lines of M1 and M1c are AC ground
xcvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gate_replica
