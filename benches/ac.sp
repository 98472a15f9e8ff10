LNA small-signal response

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

* Supply and device
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Source: 50 Ohm per side through the fixture's 1 nF capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.include headroom_probe.spice

.include ac_sweep.spice

.control
* Follower gain from the same sweep
let follower = db((v(outp) - v(outn)) / (v(xdut.coutp) - v(xdut.coutn)))
meas ac follower_db find follower at=500e6
.endc

.end
