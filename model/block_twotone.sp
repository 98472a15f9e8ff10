LNA two-tone runs for the model fit

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Available power per tone from the 100 Ohm differential source, in dBm, and the lower tone
.param ptone=-30
.param ftone=300e6
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Tones at ftone and ftone + 10 MHz, antiphase on the two sides
v1p sp mp dc 0 sin(0 {amplitude} {ftone})
v2p mp 0 dc 0 sin(0 {amplitude} {ftone + 10e6})
v1n sn mn dc 0 sin(0 {-amplitude} {ftone})
v2n mn 0 dc 0 sin(0 {-amplitude} {ftone + 10e6})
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
set wr_singlescale
set wr_vecnames

* Keep two beat periods and a little more after 80 ns of settling in high gain and 380 ns in low gain, whose bias and
* envelope take longer to follow the stronger tones
save outp outn low_gain
op
set start = 80n
set stop = 300n
if v(low_gain) > 0.5
  set start = 380n
  set stop = 600n
end
save outp outn
tran 20p $stop $start 20p
let vout = v(outp) - v(outn)
wrdata block_twotone.txt vout

* Hold out 900 and 910 MHz, at 10 ps to keep the interpolation floor low
alterparam ftone=900e6
reset
save outp outn
tran 10p $stop $start 10p
let vout = v(outp) - v(outn)
wrdata block_twotone_900.txt vout
.endc

.end
