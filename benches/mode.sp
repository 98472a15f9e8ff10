LNA gain mode change

.include lna_cells.spice
.param vdd=1.8
* Available power of the tone from the 100 Ohm differential source, in dBm
.param ptone=-30
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

* Supply and device; low_gain rises at 300 ns and falls at 900 ns, with 100 ps edges
vdd vdd 0 {vdd}
vlg low_gain 0 pwl(0 0 300n 0 300.1n {vdd} 900n {vdd} 900.1n 0)
xdut inp inn outp outn low_gain vdd 0 lna_top

* One 500 MHz tone, antiphase on the two sides, through 50 Ohm and the fixture's 1 nF a side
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
save low_gain outp outn

* Run both toggles at 40 points a period of the tone
tran 50p 1500n 0 50p
let vout = v(outp) - v(outn)
wrdata mode.txt low_gain vout
.endc

.end
