LNA gain step

.include lna_cells.spice
.param vdd=1.8
.param lg=0

* Supply and device
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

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

* Sweep the high-gain mode
op
let high_current_ma = -i(vdd) * 1e3
ac dec 50 1meg 10g
let high_gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac high_gain_db find high_gain at=500e6

* Sweep the low-gain mode
alterparam lg=1
reset
op
let low_current_ma = -i(vdd) * 1e3
* Start at 100 kHz, because low gain's lower edge falls below 1 MHz at the slow hot corner
ac dec 50 100k 10g
let vin = v(inp) - v(inn)
let low_gain = db((v(outp) - v(outn)) / vin)
let zin = vin / (-i(vsp))
let low_s11 = db((zin - 100) / (zin + 100))
meas ac low_gain_db find low_gain at=500e6
meas ac low_peak_db max low_gain
let edge = low_peak_db - 3
meas ac low_f_low when low_gain=edge rise=1
meas ac low_f_high when low_gain=edge fall=last
* Reach 0.01 % past each band edge, as the high-gain sweep does
meas ac low_s11_db max low_s11 from=99.99e6 to=1.0001e9
let zin_re = real(zin)
meas ac low_zin_re_ohm find zin_re at=500e6

* Print the step, the edges and each mode's current
let gain_step_db = ac1.high_gain_db - low_gain_db
let low_f_low_mhz = low_f_low / 1e6
let low_f_high_mhz = low_f_high / 1e6
let current_high_ma = op1.high_current_ma
let current_low_ma = op2.low_current_ma
let current_rise_ma = current_low_ma - current_high_ma
print gain_step_db low_f_low_mhz low_f_high_mhz current_high_ma current_low_ma current_rise_ma
.endc

.end
