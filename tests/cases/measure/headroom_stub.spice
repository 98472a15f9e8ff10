* Stub of the LNA's hierarchy with four nfets at set biases, for the headroom probes
* M1, M1c and M3 are saturated, and M2 is in triode.

.subckt stub_core inp coutp vcas
vd1 d1p 0 0.7
vg1 g1p 0 1.2
xm1 d1p g1p inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1c coutp vcas d1p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
vs2 s2p 0 0.1
vg2 g2p 0 1.6
xm2 inp g2p s2p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
vs3 s3p 0 0.1
vg3 g3p 0 0.62
xm3 inp g3p s3p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5
.ends stub_core

.subckt stub_open inp coutp
xcore inp coutp vcas stub_core
vvcas vcas 0 1.55
.ends stub_open

.subckt stub_top inp
xopen inp coutp stub_open
vout coutp 0 1.1
.ends stub_top

vin inp 0 0.35
xdut inp stub_top
