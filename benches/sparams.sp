LNA differential S-parameters

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

* Supply and device
vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Mixer load
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

* Four 50 Ohm ports, each through a 1 nF fixture capacitor so that no port moves a bias
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
vport3 p3 0 dc 0 ac 1 portnum 3 z0 50
vport4 p4 0 dc 0 ac 1 portnum 4 z0 50
cc1 p1 inp 1n
cc2 p2 inn 1n
cc3 p3 outp 1n
cc4 p4 outn 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 20 10meg 10g
wrdata sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
