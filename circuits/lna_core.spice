* Multiple-feedback common-gate core

.subckt lna_core inp inn coutp coutn fbp fbn vg1 vcas vbn vdd vss

* Common-gate devices: 10 fingers at 150 uA each (gm/ID about 11, fT about 25 GHz)
xm1p d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=112 l=0.16 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm1n d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=112 l=0.16 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64

* Cascodes: 10 fingers, enough gm to hold M1's drain gain near 1.5 with a low Vgs
xm1cp coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=80 l=0.16 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xm1cn coutn vcas d1n vss sky130_fd_pr__nfet_01v8 w=80 l=0.16 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* Loads: 330 Ohm sets 19 dB of core gain with 0.5 V of drop
xrlp vdd coutp vss sky130_fd_pr__res_high_po w=5.73 l=4.8
xrln vdd coutn vss sky130_fd_pr__res_high_po w=5.73 l=4.8

* Negative feedback: 2 pF against about 0.15 pF at M1's gate gives A_NEG near 0.85
xc1p g1p inn sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xc1n g1n inp sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
* Gate bias: 20 kOhm with 2.2 pF puts the high-pass corner near 4 MHz
xrgp vg1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xrgn vg1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* Positive-feedback pair: 7 degenerated N-unit fingers, so that the pair keeps a third of its current at -25 dBm per tone at ss_cold
xm2p inp g2p s2p vss sky130_fd_pr__nfet_01v8 w=56 l=0.2 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32
xm2n inn g2n s2n vss sky130_fd_pr__nfet_01v8 w=56 l=0.2 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32
* Degeneration: seven unit resistors in parallel, gm R near 1.5 per finger
xr2p s2p vss vss sky130_fd_pr__res_high_po w=9.87 l=4
xr2n s2n vss vss sky130_fd_pr__res_high_po w=9.87 l=4
* Gate drive: 0.15 pF over 0.3 pF passes about 0.3 of the opposite output, for A_POS near 0.25
xc3p g2p fbp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc3n g2n fbn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc3sp g2p vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xc3sn g2n vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* Gate bias: 50 kOhm with 0.45 pF puts the high-pass corner near 7 MHz
xrb2p vbn g2p vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrb2n vbn g2n vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* Cross-coupled sinks: 14 degenerated fingers of about 80 uA, gm about 5.5 mS for B_POS near 0.17
xm3p inp g3p s3p vss sky130_fd_pr__nfet_01v8 w=112 l=0.2 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm3n inn g3n s3n vss sky130_fd_pr__nfet_01v8 w=112 l=0.2 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
* Degeneration: fourteen unit resistors in parallel
xr3dp s3p vss vss sky130_fd_pr__res_high_po w=19.74 l=4
xr3dn s3n vss vss sky130_fd_pr__res_high_po w=19.74 l=4
* Gate drive: 1.5 pF against about 0.1 pF passes 0.94 of the opposite pin
xc2p g3p inn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc2n g3n inp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* Gate bias: 20 kOhm with 1.6 pF puts the high-pass corner near 5 MHz
xr3p vbn g3p vss sky130_fd_pr__res_high_po w=0.35 l=19.1
xr3n vbn g3n vss sky130_fd_pr__res_high_po w=0.35 l=19.1

* Cascode gate bypass: 2 pF holds vcas quiet up to the band edge
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.ends lna_core
