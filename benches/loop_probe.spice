* Differential loop probe at fbp and fbn

* Series voltage and shunt current, antiphase on the two sides, between the route's ends and the feedback inputs
vzp fbp routep dc 0 ac 1
vzn fbn routen dc 0 ac 1 180
izp 0 fbp dc 0 ac 0
izn 0 fbn dc 0 ac 0

.control
set num_threads=1

* Inject voltage
ac dec 20 1k 10g
let vx = v(fbp) - v(fbn)
let vy = v(routep) - v(routen)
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

