* Gain, band edges and match from an AC sweep

.control
* Sweep from the pins to the mixer load; vsp drives inp through rsp
ac dec 50 1meg 10g
let vin = v(inp) - v(inn)
let gain = db((v(outp) - v(outn)) / vin)
let iin = -i(vsp)
let zin = vin / iin
let s11 = db((zin - 100) / (zin + 100))
meas ac gain_db find gain at=500e6
meas ac peak_db max gain
let edge = peak_db - 3
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
* Reach 0.01 % past each band edge, because meas left out the sweep's own 1 GHz point at to=1e9
meas ac s11_db max s11 from=99.99e6 to=1.0001e9
let zin_re = real(zin)
let zin_im = imag(zin)
meas ac zin_re_ohm find zin_re at=500e6
meas ac zin_im_ohm find zin_im at=500e6
let f_low_mhz = f_low / 1e6
let f_high_mhz = f_high / 1e6
print f_low_mhz f_high_mhz

* Keep the curves for the datasheet, and the impedance at the pins for the pads' budget
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.txt gain s11 zin
.endc
