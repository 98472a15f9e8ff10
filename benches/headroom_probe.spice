* Headroom of M1, M1c, M2 and M3 from the core's node voltages

* Probes: one finger of each device, its terminals copied from the core's nodes
* The probes read node voltages only, because the devices of an extracted core are renumbered.
em1d pm1d 0 xdut.xopen.xcore.d1p 0 1
em1g pm1g 0 xdut.xopen.xcore.g1p 0 1
em1s pm1s 0 inp 0 1
xpm1 pm1d pm1g pm1s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1 ad=0.64 as=0.723 pd=4.32 ps=4.933
em1cd pm1cd 0 xdut.coutp 0 1
em1cg pm1cg 0 xdut.xopen.vcas 0 1
em1cs pm1cs 0 xdut.xopen.xcore.d1p 0 1
xpm1c pm1cd pm1cg pm1cs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1 ad=1.5 as=1.5 pd=10 ps=10
em2g pm2g 0 xdut.xopen.xcore.g2p 0 1
em2s pm2s 0 xdut.xopen.xcore.s2p 0 1
xpm2 pm1s pm2g pm2s 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.6 pd=9.5 ps=11.8
em3g pm3g 0 xdut.xopen.xcore.g3p 0 1
em3s pm3s 0 xdut.xopen.xcore.s3p 0 1
xpm3 pm1s pm3g pm3s 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=1.3 as=1.3 pd=9.5 ps=9.5

.control
set num_threads=1

* Check headroom at the operating point
op
let m1_sat = @m.xpm1.msky130_fd_pr__nfet_01v8[vds] - @m.xpm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_sat = @m.xpm1c.msky130_fd_pr__nfet_01v8[vds] - @m.xpm1c.msky130_fd_pr__nfet_01v8[vdsat]
let m2_sat = @m.xpm2.msky130_fd_pr__nfet_01v8[vds] - @m.xpm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3_sat = @m.xpm3.msky130_fd_pr__nfet_01v8[vds] - @m.xpm3.msky130_fd_pr__nfet_01v8[vdsat]
let pin_v = v(inp)
let core_out_v = v(xdut.coutp)
let vcas_v = v(xdut.xopen.vcas)
print m1_sat m1c_sat m2_sat m3_sat pin_v core_out_v vcas_v

.endc
