* Source-follower buffer
.subckt sf_buffer inp inn outp outn vbn vbp vdd vss
* vbn is not used here and stays in the port list of the bias distribution.

* Positive side coupling and gate bias
xcp gp inp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, 0.2 dB divider loss against 40 fF at the gate; bottom plate on the core output
xrp gp vss vss sky130_fd_pr__res_high_po w=0.35 l=88 $ 88 kOhm, high-pass corner 1.2 MHz with xcp, 1.6 MHz at ff cold

* Positive side follower
* Its twenty-four fingers share their diffusions, so ad and as are half of 0.29 W.
xfp vss gp outp outp sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 24 fingers at 1.8 mA, enough gm that the buffer adds about 0.13 to the noise factor

* Positive side current source, 36 P units
* Units are drawn in pairs that share one drain stripe, so each gets half the drain area.
xsp0 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ P unit, 36 of them give 1.8 mA and keep the pole above 3 GHz at ss hot
xsp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp8 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp9 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp10 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp11 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp12 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp13 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp14 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp15 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp16 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp17 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp18 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp19 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp20 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp21 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp22 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp23 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp24 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp25 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp26 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp27 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp28 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp29 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp30 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp31 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp32 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp33 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp34 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsp35 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58

* Negative side coupling and gate bias
xcn gn inn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, 0.2 dB divider loss against 40 fF at the gate; bottom plate on the core output
xrn gn vss vss sky130_fd_pr__res_high_po w=0.35 l=88 $ 88 kOhm, high-pass corner 1.2 MHz with xcn, 1.6 MHz at ff cold

* Negative side follower
* Its twenty-four fingers share their diffusions, so ad and as are half of 0.29 W.
xfn vss gn outn outn sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ 24 fingers at 1.8 mA, enough gm that the buffer adds about 0.13 to the noise factor

* Negative side current source, 36 P units
* Units are drawn in pairs that share one drain stripe, so each gets half the drain area.
xsn0 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ P unit, 36 of them give 1.8 mA and keep the pole above 3 GHz at ss hot
xsn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn8 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn9 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn10 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn11 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn12 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn13 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn14 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn15 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn16 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn17 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn18 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn19 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn20 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn21 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn22 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn23 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn24 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn25 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn26 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn27 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn28 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn29 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn30 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn31 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn32 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn33 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn34 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsn35 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.7 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58

.ends sf_buffer
