LNA kick response

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0
.param rsource=50

* Supply and device, with the pair's loop closed by its route here so that the core outputs are reachable
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn coutp coutn fbp fbn low_gain vdd 0 lna_open
xroute coutp coutn fbp fbn 0 pair_route

* Source resistors, raised to 1 TOhm for the open-input run
vsp sp 0 0
vsn sn 0 0
rsp sp ap {rsource}
rsn sn an {rsource}
ccp ap inp 1n
ccn an inn 1n

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

* Kick: 1 ns of 15 uA into one core output and out of the other, about 10 mV across them
ikp 0 coutp dc 0 pulse(0 15u 0.2n 50p 50p 0.9n 1)
ikn coutn 0 dc 0 pulse(0 15u 0.2n 50p 50p 0.9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coutp coutn

* Kick with the source, then with the input open
tran 5p 40n 0 5p
let vout = v(coutp) - v(coutn)
wrdata kick_source.txt vout
alterparam rsource=1e12
reset
tran 5p 40n 0 5p
let vout = v(coutp) - v(coutn)
wrdata kick_open.txt vout
.endc

.end
