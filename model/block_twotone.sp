LNA two-tone runs for the model fit

.include lna_cells.spice
.param vdd=1.8
* Available power per tone from the 100 Ohm differential source, in dBm, and the lower tone
.param ptone=-30
.param ftone=300e6
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lna_top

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

* Settle for 100 ns, then keep two beat periods
save outp outn
tran 20p 300n 0 20p
let vout = v(outp) - v(outn)
wrdata block_twotone.txt vout

* Hold out 900 and 910 MHz, at 10 ps to keep the interpolation floor low
alterparam ftone=900e6
reset
save outp outn
tran 10p 300n 0 10p
let vout = v(outp) - v(outn)
wrdata block_twotone_900.txt vout
.endc

.end
