LNA single-tone level for the model records' compression point

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Available power from the 100 Ohm differential source, in dBm
.param ptone=-40
.param ftone=500e6
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* One tone, antiphase on the two sides
vsp sp 0 dc 0 sin(0 {amplitude} {ftone})
vsn sn 0 dc 0 sin(0 {-amplitude} {ftone})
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
save inp inn outp outn

* Settle for 900 ns and keep the last 100 ns; the transistors' bias takes about 800 ns to follow
* a tone near the compression point, and the gain read at 200 ns is still 0.13 dB high at -10 dBm
tran 20p 1u 900n 20p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata record_compression.txt vin vout
.endc

.end
