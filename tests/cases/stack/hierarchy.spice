* Hierarchy of the LNA in miniature, for the node names of the input stack

.subckt lna_core inp inn coutp coutn fbp fbn vg1 vcas vbn low_gain vdd vss
xm1p0 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933 $ first finger
xm1p1 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1cp coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=112 l=0.16 nf=14
+ ad=20.24 as=20.24 pd=133.06 ps=133.06
xrlp vdd coutp vss sky130_fd_pr__res_high_po w=5.73 l=12.28
xc1p g1p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrgp vg1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xm2p inp g2p s2p vss sky130_fd_pr__nfet_01v8 w=64 l=0.2 nf=8 ad=10.3 as=12.9 pd=75.7 ps=94.7
xr2p s2p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xc3p g2p fbp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xm3p inp g3p s3p vss sky130_fd_pr__nfet_01v8 w=72 l=0.2 nf=9 ad=11.6 as=11.6 pd=85.1 ps=85.1
xr3dp s3p vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xc2p g3p inn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends lna_core

.subckt lna_open inp inn outp outn coutp coutn fbp fbn low_gain vdd vss
xcore inp inn coutp coutn fbp fbn vg1 vcas vbn low_gain vdd vss lna_core
rbias vbn vss 10k
.ends lna_open

.subckt pair_route coutp coutn fbp fbn vss
rroutep coutn fbp 3
rrouten coutp fbn 3
.ends pair_route

.subckt lna_top inp inn outp outn low_gain vdd vss
xopen inp inn outp outn coutp coutn fbp fbn low_gain vdd vss lna_open
xroute coutp coutn fbp fbn vss pair_route
.ends lna_top
