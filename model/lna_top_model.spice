* LNA model in the place of the transistors
* The card holds both modes' parameters and picks one with the deck's lg parameter, so low_gain is
* left unconnected here
.subckt lna_top inp inn outp outn low_gain vdd vss
nlna inp inn outp outn lna_fit
.ends lna_top
