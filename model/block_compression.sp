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
save inp inn outp outn

* Keep the last 100 ns of 1 us, because the bias takes about 800 ns to follow a strong tone
tran 20p 1u 900n 20p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_m10.txt vin vout
alterparam ptone=-4
reset
tran 20p 1u 900n 20p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata block_compression_m4.txt vin vout
.endc

.end
