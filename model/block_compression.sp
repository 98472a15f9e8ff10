LNA single-tone compression for the model fit

.include lna_cells.spice
.param vdd=1.8
* Available power from the 100 Ohm differential source, in dBm
.param ptone=-10
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lna_top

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
* how fast it follows from the start of the -10 dBm run; -14 dBm is held out of the fit
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_m10.txt vsource vin vout

alterparam ptone=-4
reset
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_m4.txt vsource vin vout

alterparam ptone=-14
reset
save sp sn inp inn outp outn
tran 20p 1u 0 20p
let vsource = v(sp) - v(sn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_m14.txt vsource vin vout
.endc

.end
