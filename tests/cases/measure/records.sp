Transient record
* Run it here with: ngspice -b records.sp

vs a 0 sin(0 1 100meg)
r1 a b 1k
c1 b 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 5n
let vd = v(a) - v(b)
wrdata tran_ngspice.txt v(a) vd
.endc
.end
