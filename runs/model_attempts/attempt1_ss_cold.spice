* fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
* held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone
.model lna_fit lna rin=1.144652e+02 cin=4.696076e-13 c_high=6.096584e-13 r_high=1.282777e+02 l_low=2.357765e-05 r_low=7.927919e+02 tau_env=4.447044e-07 vin_env=1.270981e-01 vgain_env=8.876001e-02 gain_floor=4.500000e-01 gain=1.031316e+01 f_low=1.204932e+06 f_high=1.807172e+09 f_high2=4.535529e+09 g3=-7.470473e+00 vn=5.907463e-10 f_noise=5.912470e+07 noise_slope=1.180000e+00 vno=2.484468e-09 rout=1.452120e+02 lout=1.426280e-08 rout_high=5.468243e+01
