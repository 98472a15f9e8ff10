LNA start-up, idle power and transient gain

.include lna_cells.spice
.param vdd=1.8
* Available power of the tone from the 100 Ohm differential source, in dBm
.param ptone=-30
.param amplitude={sqrt(2 * 1e-3 * pow(10, ptone / 10) * 100)}

* Two copies of the LNA, one on a 1 us supply ramp and one on a 50 us ramp; both get the tone at 53 us
vdd1 vdd1 0 dc {vdd} pwl(0 0 1u {vdd})
vdd50 vdd50 0 dc {vdd} pwl(0 0 50u {vdd})
xfast inp1 inn1 outp1 outn1 0 vdd1 0 lna_top
xslow inp50 inn50 outp50 outn50 0 vdd50 0 lna_top

* Sources: 50 Ohm per side through the fixture's 1 nF capacitors
vs1p sp1 0 dc 0 sin(0 {amplitude} 500e6 53u)
vs1n sn1 0 dc 0 sin(0 {-amplitude} 500e6 53u)
rs1p sp1 ap1 50
rs1n sn1 an1 50
cc1p ap1 inp1 1n
cc1n an1 inn1 1n
vs50p sp50 0 dc 0 sin(0 {amplitude} 500e6 53u)
vs50n sn50 0 dc 0 sin(0 {-amplitude} 500e6 53u)
rs50p sp50 ap50 50
rs50n sn50 an50 50
cc50p ap50 inp50 1n
cc50n an50 inn50 1n

* Mixer loads
cload1p outp1 0 500f
cload1n outn1 0 500f
rload1 outp1 outn1 20k
cload50p outp50 0 500f
cload50n outn50 0 500f
rload50 outp50 outn50 20k

* A copy of one side's load strips, biased at about the loads' drop, reads their resistance at this corner
vrl rlcopy 0 0.5
xrlcopy0 rlcopy 0 0 sky130_fd_pr__res_high_po w=5.73 l=12.28
xrlcopy1 rlcopy 0 0 sky130_fd_pr__res_high_po w=5.73 l=12.28

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Find the running current at the final supply; the core current is the drop on the loads over their resistance
op
let rl = -0.5 / i(vrl)
set rl = $&rl
echo "whole: loads $rl Ohm a side"
let vdd = v(vdd1)
let idd = -i(vdd1)
let icore = (2 * v(vdd1) - v(xfast.coutp) - v(xfast.coutn)) / $rl
wrdata whole_op1.txt vdd idd icore
let vdd = v(vdd50)
let idd = -i(vdd50)
let icore = (2 * v(vdd50) - v(xslow.coutp) - v(xslow.coutn)) / $rl
wrdata whole_op50.txt vdd idd icore

* Ramp both supplies; steps shrink by themselves once the tone starts
save vdd1 vdd50 i(vdd1) i(vdd50) inp1 inn1 outp1 outn1 inp50 inn50 outp50 outn50 xfast.coutp xfast.coutn xslow.coutp xslow.coutn
tran 5n 53.02u
let vdd = v(vdd1)
let idd = -i(vdd1)
let vin = v(inp1) - v(inn1)
let vout = v(outp1) - v(outn1)
let icore = (2 * v(vdd1) - v(xfast.coutp) - v(xfast.coutn)) / $rl
wrdata whole_ramp1.txt vdd idd icore vin vout
let vdd = v(vdd50)
let idd = -i(vdd50)
let vin = v(inp50) - v(inn50)
let vout = v(outp50) - v(outn50)
let icore = (2 * v(vdd50) - v(xslow.coutp) - v(xslow.coutn)) / $rl
wrdata whole_ramp50.txt vdd idd icore vin vout
.endc

.end
