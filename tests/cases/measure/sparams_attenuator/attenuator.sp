Differential 6 dB attenuator, four 50 Ohm ports
* Each side is a matched 6 dB pi attenuator, so Sdd21 = Sdd12 = 10^(-6/20) and Sdd11 = Sdd22 = 0.
* Run it here with: ngspice -b attenuator.sp

v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

rpa1 inp 0 150.476024
rsa inp outp 37.3518770
rpa2 outp 0 150.476024
rpb1 inn 0 150.476024
rsb inn outn 37.3518770
rpb2 outn 0 150.476024

.sp dec 1 10meg 10g

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
