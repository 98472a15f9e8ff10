* LNA top level

.subckt lna_open inp inn outp outn coutp coutn fbp fbn low_gain vdd vss
xcore inp inn coutp coutn fbp fbn vg1 vcas vbn low_gain vdd vss lna_core
xbias vbn vbp vdd vss cgm_bias
xreplica vg1 vcas vbn vbp vdd vss gate_replica
xbuffer coutp coutn outp outn vbn vbp vdd vss sf_buffer

* Estimated wire loads of the routes outside the drawn core: the pads' tracks to the input pins,
* the core outputs to the buffer and the buffer outputs
cwire_inp inp vss 40f
cwire_inn inn vss 40f
cwire_coutp coutp vss 25f
cwire_coutn coutn vss 25f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends lna_open

* Pair drive route: each core output crosses to the opposite side's feedback input
* Each route is about 100 um of met4 at 1.6 um, 3 Ohm and 10 fF; the loop and kick benches
* use this cell too, so that they see the same crossing as lna_top.
.subckt pair_route coutp coutn fbp fbn vss
rroutep coutn fbp 3
rrouten coutp fbn 3
cwire_fbp fbp vss 10f
cwire_fbn fbn vss 10f
.ends pair_route

.subckt lna_top inp inn outp outn low_gain vdd vss
xopen inp inn outp outn coutp coutn fbp fbn low_gain vdd vss lna_open
xroute coutp coutn fbp fbn vss pair_route
.ends lna_top
