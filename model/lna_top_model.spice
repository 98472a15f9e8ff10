* LNA model in the place of the transistors
.subckt lna_top inp inn outp outn vdd vss
nlna inp inn outp outn lna_fit
.ends lna_top
