* LNA top level

.subckt lna_open inp inn outp outn coutp coutn fbp fbn vdd vss
xcore inp inn coutp coutn fbp fbn vg1 vcas vbn vdd vss lna_core
xbias vbn vbp vdd vss cgm_bias
xreplica vg1 vcas vbn vbp vdd vss gate_replica
xbuffer coutp coutn outp outn vbn vbp vdd vss sf_buffer

* Estimated wire loads of the routes outside the drawn core: the pads' tracks to the input pins,
* the core outputs to the buffer, the buffer outputs and the pair's feedback from the opposite output
cwire_inp inp vss 40f
cwire_inn inn vss 40f
cwire_coutp coutp vss 25f
cwire_coutn coutn vss 25f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_fbp fbp vss 10f
cwire_fbn fbn vss 10f
.ends lna_open

* The pair's gate on the positive side is driven from the negative output
.subckt lna_top inp inn outp outn vdd vss
xopen inp inn outp outn coutp coutn coutn coutp vdd vss lna_open
.ends lna_top
