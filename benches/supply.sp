LNA supply rejection and DC levels

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

* Supply with the tone, and device
vdd vdd 0 dc {vdd} ac 1
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Source: 50 Ohm per side through the fixture's 1 nF capacitors, quiet
vsp sp 0 dc 0
vsn sn 0 dc 0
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

* Print both pins and both outputs under shared names, so that a row judges the worse side
op
let pins_dc_v = v(inp)
print pins_dc_v
let pins_dc_v = v(inn)
print pins_dc_v
let outputs_dc_v = v(outp)
print outputs_dc_v
let outputs_dc_v = v(outn)
print outputs_dc_v
let output_offset_mv = 1000 * abs(v(outp) - v(outn))
print output_offset_mv

* Sweep the supply tone
ac dec 20 100k 1g

* Take the gains to the outputs
* Add 1 nV/V (-180 dB) to the differential gain before db(), because without mismatch the
* two sides cancel down to rounding and db() voids the run on an exact zero.
let diff = db(mag(v(outp) - v(outn)) + 1e-9)
let cm = db((v(outp) + v(outn)) / 2)
meas ac vdd_diff_1mhz_db find diff at=1e6
meas ac vdd_diff_10mhz_db find diff at=10e6
meas ac vdd_diff_100mhz_db find diff at=100e6
meas ac vdd_diff_500mhz_db find diff at=500e6
meas ac vdd_cm_1mhz_db find cm at=1e6
meas ac vdd_cm_10mhz_db find cm at=10e6
meas ac vdd_cm_100mhz_db find cm at=100e6
meas ac vdd_cm_500mhz_db find cm at=500e6

* Take the worst of the four differential figures
let points = vector(4)
let points[0] = vdd_diff_1mhz_db
let points[1] = vdd_diff_10mhz_db
let points[2] = vdd_diff_100mhz_db
let points[3] = vdd_diff_500mhz_db
let vdd_diff_worst_db = vecmax(points)
print vdd_diff_worst_db

* Take the peak between the points too, which sits near the buffer's coupling corners
meas ac vdd_diff_peak_db max diff from=1e6 to=1e9
.endc

.end
