LNA single-tone compression at 500 MHz

.include lna_cells.spice
.param vdd=1.8
* Amplitude per side of an available power in dBm from the 100 Ohm differential source
.func amplitude(p) {sqrt(2 * 1e-3 * pow(10, p / 10) * 100)}

* Supply and device
vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lna_top

* Level staircase: 300 ns at -30 dBm, then 600 ns a level from -16 to -10 dBm with 1 ns ramps
* A level needs about 500 ns for the bias to follow it at ss cold, where the gain read after 400 ns still
* moved 0.07 dB over the last 100 ns.
vlevel level 0 pwl(0 {amplitude(-30)} 300n {amplitude(-30)}
+ 301n {amplitude(-16)} 900n {amplitude(-16)} 901n {amplitude(-14)} 1500n {amplitude(-14)}
+ 1501n {amplitude(-13)} 2100n {amplitude(-13)} 2101n {amplitude(-12)} 2700n {amplitude(-12)}
+ 2701n {amplitude(-11)} 3300n {amplitude(-11)} 3301n {amplitude(-10)} 3900n {amplitude(-10)})

* One 500 MHz tone, antiphase on the two sides, through 50 Ohm and the fixture's 1 nF a side
bsp sp 0 v = v(level) * sin(2 * pi * 500e6 * time)
bsn sn 0 v = -v(level) * sin(2 * pi * 500e6 * time)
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
save level inp inn outp outn
save @m.xqm1p.msky130_fd_pr__nfet_01v8[vds] @m.xqm1p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1n.msky130_fd_pr__nfet_01v8[vds] @m.xqm1n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1cp.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm1cn.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm2p.msky130_fd_pr__nfet_01v8[vds] @m.xqm2p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm2n.msky130_fd_pr__nfet_01v8[vds] @m.xqm2n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm3p.msky130_fd_pr__nfet_01v8[vds] @m.xqm3p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xqm3n.msky130_fd_pr__nfet_01v8[vds] @m.xqm3n.msky130_fd_pr__nfet_01v8[vdsat]

* Run the staircase at 40 points a period of the tone
tran 50p 3900n 0 50p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let m1p = @m.xqm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1p.msky130_fd_pr__nfet_01v8[vdsat]
let m1n = @m.xqm1n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1n.msky130_fd_pr__nfet_01v8[vdsat]
let m1cp = @m.xqm1cp.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1cp.msky130_fd_pr__nfet_01v8[vdsat]
let m1cn = @m.xqm1cn.msky130_fd_pr__nfet_01v8[vds] - @m.xqm1cn.msky130_fd_pr__nfet_01v8[vdsat]
let m2p = @m.xqm2p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm2p.msky130_fd_pr__nfet_01v8[vdsat]
let m2n = @m.xqm2n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm2n.msky130_fd_pr__nfet_01v8[vdsat]
let m3p = @m.xqm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xqm3p.msky130_fd_pr__nfet_01v8[vdsat]
let m3n = @m.xqm3n.msky130_fd_pr__nfet_01v8[vds] - @m.xqm3n.msky130_fd_pr__nfet_01v8[vdsat]
wrdata compression.txt level vin vout m1p m1n m1cp m1cn m2p m2n m3p m3n
.endc

.end
