LNA pair loop gain

.include lna_cells.spice
.param vdd=1.8

* Supply and the open loop
vdd vdd 0 {vdd}
xdut inp inn outp outn coutp coutn fbp fbn vdd 0 lna_open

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

* Differential probe: series voltage and shunt current, antiphase on the two sides
vzp fbp coutn dc 0 ac 1
vzn fbn coutp dc 0 ac 1 180
izp 0 fbp dc 0 ac 0
izn 0 fbn dc 0 ac 0

.control
set num_threads=1

* Inject voltage
ac dec 20 1k 10g
let vx = v(fbp) - v(fbn)
let vy = v(coutn) - v(coutp)
let tv = -vy / vx

* Inject current
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 1k 10g
let iy = i(vzp) - i(vzn)
let ix = 2 - iy
let ti = iy / ix

* Combine; the sign is turned so that positive feedback reads positive
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop = real(-t)
meas ac loop_gain max loop
meas ac loop_500mhz find loop at=500e6
.endc

.end
