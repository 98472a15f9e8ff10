LNA single-tone compression at 500 MHz

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Amplitude per side of an available power in dBm from the 100 Ohm differential source
.func amplitude(p) {sqrt(2 * 1e-3 * pow(10, p / 10) * 100)}

* Supply and device
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Level staircase: 300 ns at -30 dBm, then 700 ns a level from -16 to -10 dBm with 1 ns ramps
* A level needs about 600 ns for the bias to follow it at ss cold, where the gain read after 500 ns still
* moved 0.05 dB over the last 100 ns with C1 at 1.8 pF.
vlevel level 0 pwl(0 {amplitude(-30)} 300n {amplitude(-30)}
+ 301n {amplitude(-16)} 1000n {amplitude(-16)} 1001n {amplitude(-14)} 1700n {amplitude(-14)}
+ 1701n {amplitude(-13)} 2400n {amplitude(-13)} 2401n {amplitude(-12)} 3100n {amplitude(-12)}
+ 3101n {amplitude(-11)} 3800n {amplitude(-11)} 3801n {amplitude(-10)} 4500n {amplitude(-10)})
* The low-gain staircase holds the same times from -14 to -5 dBm
vlevel_low level_low 0 pwl(0 {amplitude(-30)} 300n {amplitude(-30)}
+ 301n {amplitude(-14)} 1000n {amplitude(-14)} 1001n {amplitude(-12)} 1700n {amplitude(-12)}
+ 1701n {amplitude(-10)} 2400n {amplitude(-10)} 2401n {amplitude(-8)} 3100n {amplitude(-8)}
+ 3101n {amplitude(-6)} 3800n {amplitude(-6)} 3801n {amplitude(-5)} 4500n {amplitude(-5)})

* One 500 MHz tone, antiphase on the two sides, through 50 Ohm and the fixture's 1 nF a side
bsp sp 0 v = v(drive) * sin(2 * pi * 500e6 * time)
bsn sn 0 v = -v(drive) * sin(2 * pi * 500e6 * time)
bdrive drive 0 v = v(level) * (1 - lg) + v(level_low) * lg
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

* Run each gain mode's staircase at 40 points a period of the tone; a reset drops the saves
foreach mode 0 1
  alterparam lg=$mode
  reset
  save level level_low inp inn outp outn
  save @m.xqm1p.msky130_fd_pr__nfet_01v8[vds] @m.xqm1p.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm1n.msky130_fd_pr__nfet_01v8[vds] @m.xqm1n.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm1cp.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cp.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm1cn.msky130_fd_pr__nfet_01v8[vds] @m.xqm1cn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm2p.msky130_fd_pr__nfet_01v8[vds] @m.xqm2p.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm2n.msky130_fd_pr__nfet_01v8[vds] @m.xqm2n.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm3p.msky130_fd_pr__nfet_01v8[vds] @m.xqm3p.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xqm3n.msky130_fd_pr__nfet_01v8[vds] @m.xqm3n.msky130_fd_pr__nfet_01v8[vdsat]
  tran 50p 4500n 0 50p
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
  wrdata compression_$mode level level_low vin vout m1p m1n m1cp m1cn m2p m2n m3p m3n
end
.endc

.end
