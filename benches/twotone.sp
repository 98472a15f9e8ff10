LNA two-tone intermodulation

.include lna_cells.spice
.param vdd=1.8
* Available power per tone from the 100 Ohm differential source, in dBm
.param ptone=-35
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

* Supply and device
vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 lna_top

* Two tones at 300 and 310 MHz, antiphase on the two sides
v1p sp mp dc 0 sin(0 {amplitude} 300e6)
v2p mp 0 dc 0 sin(0 {amplitude} 310e6)
v1n sn mn dc 0 sin(0 {-amplitude} 300e6)
v2n mn 0 dc 0 sin(0 {-amplitude} 310e6)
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
save outp outn xdut.xopen.xcore.s2p

* Find the pair's bias from the drop on its degeneration
op
let pair_bias = v(xdut.xopen.xcore.s2p)

* Run the three levels; the window is the last 200 ns, two beat periods after 100 ns of settling
tran 20p 300n 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_m35.txt vout
alterparam ptone=-30
reset
tran 20p 300n 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_m30.txt vout
alterparam ptone=-25
reset
tran 20p 300n 0 20p
let vout = v(outp) - v(outn)
wrdata twotone_m25.txt vout

* Check that the pair keeps its current at the largest level
meas tran pair_least min v(xdut.xopen.xcore.s2p) from=100n to=300n
let pair_floor = pair_least / op1.pair_bias
print pair_floor
.endc

.end
