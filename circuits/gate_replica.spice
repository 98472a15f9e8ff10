* Gate-bias replica of the common-gate device

.subckt gate_replica vg1 vcas vbn vbp vdd vss

* Replica current: three P units, 150 uA, one finger of M1's density
xmp1a vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1b vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* One finger of M1, diode-connected
xmr1 vg1 vg1 nx1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Input level: 3 kOhm at 150 uA puts the pins near 0.45 V
xrx1 nx1 vss vss sky130_fd_pr__res_high_po w=1.41 l=16.2

* Cascode leg: the same replica, lifted by a resistor
xmp2a vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2b vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Lift: 2.7 kOhm at 150 uA leaves M1 about 0.3 V of drain-source voltage
xrlift vcas nt vss sky130_fd_pr__res_high_po w=1.41 l=22.5
xmr2 nt nt nx2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx2 nx2 vss vss sky130_fd_pr__res_high_po w=1.41 l=16.2

* Bypass: the gate lines of M1 and M1c are AC ground
xcvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends gate_replica
