LNA small-signal response

.include lna_cells.spice
.param vdd=1.8

* Supply and device
vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lna_top

* Source: 50 Ohm per side through the fixture's 1 nF capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.control
set num_threads=1

* Check headroom at the operating point
op
let m1_sat = @m.xdut.xopen.xcore.xm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xcore.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_sat = @m.xdut.xopen.xcore.xm1cp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xcore.xm1cp.msky130_fd_pr__nfet_01v8[vdsat]
let m2_sat = @m.xdut.xopen.xcore.xm2p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xcore.xm2p.msky130_fd_pr__nfet_01v8[vdsat]
let m3_sat = @m.xdut.xopen.xcore.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xopen.xcore.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
let pin_v = v(inp)
let core_out_v = v(xdut.coutp)
print m1_sat m1c_sat m2_sat m3_sat pin_v core_out_v

* Sweep
ac dec 50 1meg 10g
let vin = v(inp) - v(inn)
let gain = db((v(outp) - v(outn)) / vin)
let follower = db((v(outp) - v(outn)) / (v(xdut.coutp) - v(xdut.coutn)))
let iin = -i(vsp)
let zin = vin / iin
let s11 = db((zin - 100) / (zin + 100))
meas ac gain_db find gain at=500e6
meas ac follower_db find follower at=500e6
meas ac peak_db max gain
let edge = peak_db - 3
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
meas ac s11_db max s11 from=100e6 to=1e9
let zin_re = real(zin)
let zin_im = imag(zin)
meas ac zin_re_ohm find zin_re at=500e6
meas ac zin_im_ohm find zin_im at=500e6
let f_low_mhz = f_low / 1e6
let f_high_mhz = f_high / 1e6
print f_low_mhz f_high_mhz

* Keep the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.txt gain s11
.endc

.end
