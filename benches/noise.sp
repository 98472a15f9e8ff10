LNA noise figure at 500 MHz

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

* Mixer load; its resistor's noise belongs to the mixer
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k noisy=0

.include noise_figure.spice

.end
