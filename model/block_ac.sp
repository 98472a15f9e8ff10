LNA responses for the model fit

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}

* Loaded copy: 50 Ohm per side through the fixture's 1 nF capacitors, into the mixer load
xloaded inpl innl outpl outnl low_gain vdd 0 lna_top
vspl spl 0 dc 0 ac 0.5
vsnl snl 0 dc 0 ac 0.5 180
rspl spl apl 50
rsnl snl anl 50
ccpl apl inpl 1n
ccnl anl innl 1n
cloadp outpl 0 500f
cloadn outnl 0 500f
rload outpl outnl 20k

* Open copy: the same source, nothing on the outputs
xopen inpo inno outpo outno low_gain vdd 0 lna_top
vspo spo 0 dc 0 ac 0.5
vsno sno 0 dc 0 ac 0.5 180
rspo spo apo 50
rsno sno ano 50
ccpo apo inpo 1n
ccno ano inno 1n

* Driven copy: source resistors to ground, 1 A differential into the outputs
xdriven inpd innd outpd outnd low_gain vdd 0 lna_top
rspd apd 0 50
rsnd and 0 50
ccpd apd inpd 1n
ccnd and innd 1n
iop 0 outpd dc 0 ac 1
ion 0 outnd dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep all three copies at once, then take the spot frequency exactly; the loaded copy's source
* has 1 V differential open-circuit, so its output is the gain from the source
ac dec 40 1meg 10g
let zin = (v(inpl) - v(innl)) / (-i(vspl))
let loaded = (v(outpl) - v(outnl)) / (v(inpl) - v(innl))
let open = (v(outpo) - v(outno)) / (v(inpo) - v(inno))
let zout = v(outpd) - v(outnd)
let through = v(outpl) - v(outnl)
wrdata block_ac.txt zin loaded open zout through
ac lin 1 500e6 500e6
let zin = (v(inpl) - v(innl)) / (-i(vspl))
let loaded = (v(outpl) - v(outnl)) / (v(inpl) - v(innl))
let open = (v(outpo) - v(outno)) / (v(inpo) - v(inno))
let zout = v(outpd) - v(outnd)
let through = v(outpl) - v(outnl)
wrdata block_spot.txt zin loaded open zout through
.endc

.end
