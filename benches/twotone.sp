LNA two-tone intermodulation

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Available power per tone from the 100 Ohm differential source, in dBm: three levels 5 dB apart, from -35 dBm
* in high gain and from -33 dBm in low gain, where a fifth-order term already bends the IM3 above -23 dBm
.param level=0
.param ptone={(lg > 0.5 ? -33 : -35) + 5 * level}
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

* Supply and device
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Two tones at 300 and 310 MHz, antiphase on the two sides
v1p sp mp dc 0 sin(0 {amplitude} 300e6)
v2p mp 0 dc 0 sin(0 {amplitude} 310e6)
v1n sn mn dc 0 sin(0 {-amplitude} 300e6)
v2n mn 0 dc 0 sin(0 {-amplitude} 310e6)
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.include stack_probes.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.xopen.xcore.s2p low_gain
* Find the pair's bias from the drop on its degeneration
op
let pair_bias = v(xdut.xopen.xcore.s2p)

* Let low gain settle 400 ns, because its bias follows the stronger tones more slowly
set stop = 300n
if v(low_gain) > 0.5
  set stop = 600n
end

* Run the three levels; the window is the last 200 ns, two beat periods after the settling
tran 20p $stop 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_0.txt vout
alterparam level=1
reset
save outp outn xdut.xopen.xcore.s2p
tran 20p $stop 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_1.txt vout
alterparam level=2
reset
* A reset drops the saves, so name them again with the probes'
save outp outn xdut.xopen.xcore.s2p
save @m.xqm1p.msky130_fd_pr__nfet_01v8[vds] @m.xqm1p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1n.msky130_fd_pr__nfet_01v8[vds] @m.xqm1n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1cp.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1cn.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm2p.msky130_fd_pr__nfet_01v8[vds] @m.xqm2p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm2n.msky130_fd_pr__nfet_01v8[vds] @m.xqm2n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm3p.msky130_fd_pr__nfet_01v8[vds] @m.xqm3p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm3n.msky130_fd_pr__nfet_01v8[vds] @m.xqm3n.msky130_fd_pr__nfet_01v8[vdsat]
tran 20p $stop 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_2.txt vout

* Keep each probe's margin above saturation at the largest level
let m1p = @m.xqm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1p.msky130_fd_pr__nfet_01v8[vdsat]
let m1n = @m.xqm1n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1n.msky130_fd_pr__nfet_01v8[vdsat]
let m1cp = @m.xqm1cp.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1cp.msky130_fd_pr__nfet_01v8[vdsat]
let m1cn = @m.xqm1cn.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1cn.msky130_fd_pr__nfet_01v8[vdsat]
let m2p = @m.xqm2p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm2p.msky130_fd_pr__nfet_01v8[vdsat]
let m2n = @m.xqm2n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm2n.msky130_fd_pr__nfet_01v8[vdsat]
let m3p = @m.xqm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm3p.msky130_fd_pr__nfet_01v8[vdsat]
let m3n = @m.xqm3n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm3n.msky130_fd_pr__nfet_01v8[vdsat]
wrdata stack_top.txt m1p m1n m1cp m1cn m2p m2n m3p m3n

* Check that the pair keeps its current at the largest level
meas tran pair_least min v(xdut.xopen.xcore.s2p) from=100n to=300n
let pair_floor = pair_least / op1.pair_bias
print pair_floor
.endc

.end
