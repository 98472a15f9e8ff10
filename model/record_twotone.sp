LNA two-tone run at one tone pair for the model records

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Available power per tone from the 100 Ohm differential source, in dBm, and the lower tone
.param ptone=-30
.param ftone=300e6
.param spacing=10e6
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Tones at ftone and ftone + spacing, antiphase on the two sides
v1p sp mp dc 0 sin(0 {amplitude} {ftone})
v2p mp 0 dc 0 sin(0 {amplitude} {ftone + spacing})
v1n sn mn dc 0 sin(0 {-amplitude} {ftone})
v2n mn 0 dc 0 sin(0 {-amplitude} {ftone + spacing})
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
save outp outn

* Settle for 880 ns, as the fit's two-tone runs do, then keep two beat periods; 10 ps keeps the
* interpolation floor low at 1 GHz
tran 10p 1.1u 880n 10p
let vout = v(outp) - v(outn)
wrdata record_twotone.txt vout
.endc

.end
