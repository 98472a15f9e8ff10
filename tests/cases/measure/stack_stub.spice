* Stub of the LNA's hierarchy with both sides of the input stack at set biases, for the stack probes
* On the p side M1, M1c and M3 are saturated and M2 is in triode. The n side differs on every device,
* with M1 and M3 in triode, so that a probe copied from the wrong side or device reads another margin.

.subckt stub_core inp inn coutp coutn vcas
vd1p d1p 0 0.7
vg1p g1p 0 1.2
xm1p d1p g1p inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1cp coutp vcas d1p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
vs2p s2p 0 0.1
vg2p g2p 0 1.6
xm2p inp g2p s2p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
vs3p s3p 0 0.1
vg3p g3p 0 0.62
xm3p inp g3p s3p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5

vd1n d1n 0 0.4
vg1n g1n 0 1.3
xm1n d1n g1n inn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
xm1cn coutn vcas d1n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
vs2n s2n 0 0.05
vg2n g2n 0 0.8
xm2n inn g2n s2n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
vs3n s3n 0 0.1
vg3n g3n 0 1.5
xm3n inn g3n s3n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5
.ends stub_core

.subckt stub_open inp inn coutp coutn
xcore inp inn coutp coutn vcas stub_core
vvcas vcas 0 1.55
.ends stub_open

.subckt stub_top inp inn
xopen inp inn coutp coutn stub_open
voutp coutp 0 1.1
voutn coutn 0 1.3
.ends stub_top

vinp inp 0 0.35
vinn inn 0 0.3
xdut inp inn stub_top
