LNA single-tone compression for the model fit

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
* Available power from the 100 Ohm differential source, in dBm: the mild and deep levels that the
* fit uses and one that it leaves out, run in that order as step goes from 0 to 2
.param mild=-10
.param deep=-4
.param held=-14
.param step=0
.param ptone={step == 0 ? mild : step == 1 ? deep : held}
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* One tone at 500 MHz, antiphase on the two sides
vsp sp 0 dc 0 sin(0 {amplitude} 500e6)
vsn sn 0 dc 0 sin(0 {-amplitude} 500e6)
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

* Keep each run whole: the bias takes about 800 ns to follow a strong tone, and the fit reads
* how fast it follows from the start of the mild run
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_mild.txt vsource vin vout

alterparam step=1
reset
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_deep.txt vsource vin vout

alterparam step=2
reset
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_held.txt vsource vin vout
.endc

.end
