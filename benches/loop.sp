LNA pair loop gain

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

* Supply and the open loop, with the route's far ends left for the probe
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn coutp coutn fbp fbn low_gain vdd 0 lna_open
xroute coutp coutn routep routen 0 pair_route

* Source: 50 Ohm per side through the fixture's 1 nF capacitors
rsp inp_src ap 50
rsn inn_src an 50
vsp inp_src 0 0
vsn inn_src 0 0
ccp ap inp 1n
ccn an inn 1n

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.include loop_probe.spice

.end
