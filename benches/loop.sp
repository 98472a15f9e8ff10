LNA pair loop gain

.include lna_cells.spice
.param vdd=1.8

* Supply and the open loop, with the route's far ends left for the probe
vdd vdd 0 {vdd}
xdut inp inn outp outn coutp coutn fbp fbn vdd 0 lna_open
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
