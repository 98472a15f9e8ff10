* Source-follower buffer
.subckt sf_buffer inp inn outp outn vbn vbp vdd vss
* vbn is not used here and stays in the port list of the bias distribution.

* Positive side coupling and gate bias
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, 0.2 dB divider loss against 33 fF at the gate
xrp gp vss vss sky130_fd_pr__res_high_po w=0.35 l=88 $ 88 kOhm, high-pass corner 1.2 MHz with xcp, 1.6 MHz at ff cold

* Positive side follower
* Its twenty fingers share their diffusions, so ad and as are half of 0.29 W.
xfp vss gp outp outp sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ gm 12.4 mS at 1.37 mA, bandwidth peaks near w=200 as junction and Cgs grow faster than gm

* Positive side current source, 28 P units
* Units are drawn in pairs that share one drain stripe, so each gets half the drain area.
xsp0 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit, 28 of them give 1.4 mA and keep the pole at 3 GHz at ss hot
xsp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 2 of 28
xsp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 3 of 28
xsp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 4 of 28
xsp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 5 of 28
xsp5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 6 of 28
xsp6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 7 of 28
xsp7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 8 of 28
xsp8 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 9 of 28
xsp9 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 10 of 28
xsp10 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 11 of 28
xsp11 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 12 of 28
xsp12 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 13 of 28
xsp13 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 14 of 28
xsp14 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 15 of 28
xsp15 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 16 of 28
xsp16 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 17 of 28
xsp17 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 18 of 28
xsp18 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 19 of 28
xsp19 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 20 of 28
xsp20 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 21 of 28
xsp21 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 22 of 28
xsp22 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 23 of 28
xsp23 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 24 of 28
xsp24 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 25 of 28
xsp25 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 26 of 28
xsp26 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 27 of 28
xsp27 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 28 of 28

* Negative side coupling and gate bias
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.46 pF, 0.2 dB divider loss against 33 fF at the gate
xrn gn vss vss sky130_fd_pr__res_high_po w=0.35 l=88 $ 88 kOhm, high-pass corner 1.2 MHz with xcn, 1.6 MHz at ff cold

* Negative side follower
* Its twenty fingers share their diffusions, so ad and as are half of 0.29 W.
xfn vss gn outn outn sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ gm 12.4 mS at 1.37 mA, bandwidth peaks near w=200 as junction and Cgs grow faster than gm

* Negative side current source, 28 P units
* Units are drawn in pairs that share one drain stripe, so each gets half the drain area.
xsn0 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit, 28 of them give 1.4 mA and keep the pole at 3 GHz at ss hot
xsn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 2 of 28
xsn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 3 of 28
xsn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 4 of 28
xsn4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 5 of 28
xsn5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 6 of 28
xsn6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 7 of 28
xsn7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 8 of 28
xsn8 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 9 of 28
xsn9 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 10 of 28
xsn10 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 11 of 28
xsn11 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 12 of 28
xsn12 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 13 of 28
xsn13 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 14 of 28
xsn14 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 15 of 28
xsn15 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 16 of 28
xsn16 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 17 of 28
xsn17 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 18 of 28
xsn18 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 19 of 28
xsn19 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 20 of 28
xsn20 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 21 of 28
xsn21 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 22 of 28
xsn22 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 23 of 28
xsn23 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 24 of 28
xsn24 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 25 of 28
xsn25 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 26 of 28
xsn26 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 27 of 28
xsn27 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ P unit 28 of 28

.ends sf_buffer
