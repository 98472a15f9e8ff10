Operating point record
* The op plot has no scale of its own, so wrdata puts the first node (vdd) in the scale column.
* Run it here with: ngspice -b operating_point.sp

vsupply vdd 0 1.8
rload vdd 0 150

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
wrdata op_ngspice.txt vdd idd
.endc
.end
