* Probes of the input stack

* Copy one finger of M1, M1c, M2 and M3 a side onto the core's nodes
* The probes read node voltages only, because the devices of an extracted core are renumbered.
eqpinp qpinp 0 inp 0 1
eqm1pd qm1pd 0 xdut.xopen.xcore.d1p 0 1
eqm1pg qm1pg 0 xdut.xopen.xcore.g1p 0 1
xqm1p qm1pd qm1pg qpinp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
eqm1cpd qm1cpd 0 xdut.coutp 0 1
eqm1cpg qm1cpg 0 xdut.xopen.vcas 0 1
xqm1cp qm1cpd qm1cpg qm1pd 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
eqm2pg qm2pg 0 xdut.xopen.xcore.g2p 0 1
eqm2ps qm2ps 0 xdut.xopen.xcore.s2p 0 1
xqm2p qpinp qm2pg qm2ps 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
eqm3pg qm3pg 0 xdut.xopen.xcore.g3p 0 1
eqm3ps qm3ps 0 xdut.xopen.xcore.s3p 0 1
xqm3p qpinp qm3pg qm3ps 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5

eqpinn qpinn 0 inn 0 1
eqm1nd qm1nd 0 xdut.xopen.xcore.d1n 0 1
eqm1ng qm1ng 0 xdut.xopen.xcore.g1n 0 1
xqm1n qm1nd qm1ng qpinn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
eqm1cnd qm1cnd 0 xdut.coutn 0 1
xqm1cn qm1cnd qm1cpg qm1nd 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
eqm2ng qm2ng 0 xdut.xopen.xcore.g2n 0 1
eqm2ns qm2ns 0 xdut.xopen.xcore.s2n 0 1
xqm2n qpinn qm2ng qm2ns 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
eqm3ng qm3ng 0 xdut.xopen.xcore.g3n 0 1
eqm3ns qm3ns 0 xdut.xopen.xcore.s3n 0 1
xqm3n qpinn qm3ng qm3ns 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5
