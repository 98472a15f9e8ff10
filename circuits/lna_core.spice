* Multiple-feedback common-gate core

.subckt lna_core inp inn coutp coutn fbp fbn vg1 vcas vbn low_gain vdd vss

* Common-gate devices: 28 fingers of 4 um a side, 1.16 mA at tt
* The fingers are 4 um wide so that the drawn gate resistance stays near 6 Ohm; each finger is its own
* instance because ngspice picks the model bin from an instance's total width.
xm1p0 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933 $ 4/0.16, junctions of the drawn row
xm1p1 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p2 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p3 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p4 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p5 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p6 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p7 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p8 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p9 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p10 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p11 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p12 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p13 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p14 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p15 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p16 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p17 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p18 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p19 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p20 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p21 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p22 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p23 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p24 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p25 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p26 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1p27 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n0 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933 $ 4/0.16, junctions of the drawn row
xm1n1 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n2 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n3 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n4 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n5 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n6 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n7 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n8 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n9 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n10 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n11 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n12 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n13 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n14 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n15 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n16 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n17 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n18 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n19 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n20 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n21 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n22 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n23 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n24 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n25 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n26 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1n27 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933

* Cascodes
xm1cp coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=112 l=0.16 nf=14 ad=20.24 as=20.24 pd=133.06 ps=133.06 $ 14 fingers, Vgs 0.89 V with body effect at ss hot, so M1 keeps its margin at 85 C with low resistors
xm1cn coutn vcas d1n vss sky130_fd_pr__nfet_01v8 w=112 l=0.16 nf=14 ad=20.24 as=20.24 pd=133.06 ps=133.06

* Loads: two parallel strips a side, drawn interleaved
xrlp0 vdd coutp vss sky130_fd_pr__res_high_po w=5.73 l=12.28 $ 768 Ohm a strip, 384 Ohm a side at tt for 21 dB of core gain
xrlp1 vdd coutp vss sky130_fd_pr__res_high_po w=5.73 l=12.28
xrln0 vdd coutn vss sky130_fd_pr__res_high_po w=5.73 l=12.28
xrln1 vdd coutn vss sky130_fd_pr__res_high_po w=5.73 l=12.28

* Negative feedback: six 12 um MIM units, 1.8 pF against about 0.3 pF at M1's gate with the off gate switch, A_NEG near 0.85;
* the units were 11 um before the switch loaded the gates
xc1p0 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1p1 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1p2 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1p3 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1p4 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1p5 g1p inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n0 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n1 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n2 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n3 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n4 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc1n5 g1n inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Gate bias: two 40 kOhm strips in series with 1.8 pF, high-pass corner near 1.1 MHz
* The strips are long because their noise at M1's gate falls as their resistance rises, and at 100 MHz it was a
* fifth of the noise factor with 20 kOhm.
xrgp0 vg1 rgp vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrgp1 rgp g1p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrgn0 vg1 rgn vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrgn1 rgn g1n vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* Positive-feedback pair: 8 degenerated N-unit fingers a side, so that it keeps a third of its current at -25 dBm per tone at ss cold
xm2p inp g2p s2p vss sky130_fd_pr__nfet_01v8 w=64 l=0.2 nf=8 ad=10.3 as=12.9 pd=75.7 ps=94.7
xm2n inn g2n s2n vss sky130_fd_pr__nfet_01v8 w=64 l=0.2 nf=8 ad=10.3 as=12.9 pd=75.7 ps=94.7
* Degeneration: one N-unit strip a finger, 2.86 kOhm, gm R near 2.6 at the pins
xr2p0 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p1 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p2 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p3 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p4 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p5 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p6 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2p7 s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n0 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n1 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n2 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n3 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n4 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n5 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n6 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr2n7 s2n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
* Gate drive: two 5.2 um units over two 3 um units, 0.11 pF over 0.04 pF, pass about 0.45 of the opposite output,
* A_POS near 0.3 with the heavier degeneration; the units are small because this divider loads the opposite output
* The shunt units are sized against the extracted core, where the gate's wiring adds about 26 fF a side.
xc3p0 g2p fbp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc3p1 g2p fbp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc3sp0 g2p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc3sp1 g2p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc3n0 g2n fbn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc3n1 g2n fbn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xc3sn0 g2n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc3sn1 g2n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Gate bias: six 40 kOhm strips in series with 0.25 pF and the gate, high-pass corner near 3 MHz
xrb2p0 vbn rb2p0 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2p1 rb2p0 rb2p1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2p2 rb2p1 rb2p2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2p3 rb2p2 rb2p3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2p4 rb2p3 rb2p4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2p5 rb2p4 g2p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n0 vbn rb2n0 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n1 rb2n0 rb2n1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n2 rb2n1 rb2n2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n3 rb2n2 rb2n3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n4 rb2n3 rb2n4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2n5 rb2n4 g2n vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* Cross-coupled sinks: 9 degenerated N-unit fingers a side, 68 uA each at tt
* M1 carries the pair's and the sinks' current, so fewer sink fingers hold the input resistance that the heavier
* degeneration takes away, and keep M1c out of triode at -25 dBm per tone at 85 C.
xm3p inp g3p s3p vss sky130_fd_pr__nfet_01v8 w=72 l=0.2 nf=9 ad=11.6 as=11.6 pd=85.1 ps=85.1
xm3n inn g3n s3n vss sky130_fd_pr__nfet_01v8 w=72 l=0.2 nf=9 ad=11.6 as=11.6 pd=85.1 ps=85.1
* Degeneration: one N-unit strip a finger
xr3dp0 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp1 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp2 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp3 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp4 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp5 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp6 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp7 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dp8 s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn0 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn1 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn2 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn3 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn4 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn5 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn6 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn7 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xr3dn8 s3n vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
* Gate drive: six 11 um units, 1.5 pF against about 0.1 pF, pass 0.94 of the opposite pin
xc2p0 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p1 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p2 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p3 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p4 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2p5 g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n0 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n1 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n2 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n3 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n4 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n5 g3n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* Gate bias: two 40 kOhm strips in series with 1.6 pF, high-pass corner near 1.2 MHz
xr3p0 vbn r3p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr3p1 r3p g3p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr3n0 vbn r3n vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr3n1 r3n g3n vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* Cascode gate bypass: eight 11 um units, 2 pF, hold vcas quiet up to the band edge
xcvcas0 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcvcas7 vcas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Gain step: low_gain high takes the core to low gain. Every switch is differential, so that no DC level moves
* between the modes and the fixture's and gates' coupling capacitors need not recharge.
* Mode drive: two inverters, lgb low and lgi high in low gain; the pin loads one small gate
xinv1n lgb low_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.31 as=0.31 pd=2.62 ps=2.62 $ first stage, min length for a fast edge
xinv1p lgb low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62 $ twice the N width for even edges
xinv2n lgi lgb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62 $ second stage drives the N switches
xinv2p lgi lgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.24 as=1.24 pd=8.62 ps=8.62
* M1's gates shorted across: the cross-coupled drive through C1 cancels, M1's gate-source swing falls from
* 1.86 to about 1.1 times the pin's and its clipping level rises by that much. The gates sit near 1.3 V, where
* an N switch does not turn on, so the switch is P: 100 um give about 65 Ohm at tt against 2 x 88 Ohm of C1 at 1 GHz.
* Its junctions load g1 in high gain: 160 um gave 0.3 to 0.5 dB more of low gain's S11 but cost high gain's noise figure.
xsg1 g1p lgb g1n vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=19.4 as=19.4 pd=123.88 ps=123.88
* The pair's gate drive shorted across: no positive feedback in low gain, while the pair keeps its bias current,
* so that M1's current and the pins' level stay as in high gain; 140 Ohm against 1.4 kOhm of C3 at 1 GHz
xsg2 g2p lgi g2n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.48 as=2.48 pd=16.62 ps=16.62
* Shunt at the pins: 2 x 100 Ohm through a 40 um N switch of about 30 Ohm, so that the input stays matched
* at a lower resistance and the pins swing less; off in high gain, where only its strips' and the switch's
* capacitance stays on the pins. Two 200 Ohm strips a side, because a single 100 Ohm strip is shorter than the kit
* allows. A higher shunt resistance costs S11 at 1 GHz, a lower one the noise figure.
xrshp0 inp shp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrshp1 inp shp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrshn0 inn shn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrshn1 inn shn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xssh shp lgi shn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=9.5 as=9.5 pd=61.9 ps=61.9
* Output shunt across the loads: 2 x 180 Ohm through a 48 um P switch of about 135 Ohm, for the rest of the 10 to 14 dB step;
* the outputs sit near 1.3 V, where an N switch does not turn on
xroutp coutp ocp vss sky130_fd_pr__res_high_po w=5.73 l=1.89 $ 180 Ohm, a step of at least 10 dB at every corner
xroutn coutn ocn vss sky130_fd_pr__res_high_po w=5.73 l=1.89
xsout ocp lgb ocn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=11.4 as=11.4 pd=73.9 ps=73.9

.ends lna_core
