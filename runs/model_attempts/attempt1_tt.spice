* fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
* held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone
.model lna_fit lna rin=1.022154e+02 cin=4.395984e-13 c_high=6.073202e-13 r_high=1.091845e+02 l_low=1.923378e-05 r_low=6.522357e+02 tau_env=7.671417e-08 vin_env=1.583846e-01 vgain_env=1.263539e-01 gain_floor=3.750000e-01 gain=9.922276e+00 f_low=1.453289e+06 f_high=2.036323e+09 f_high2=5.288369e+09 g3=-5.194790e+00 vn=6.466316e-10 f_noise=5.158937e+07 noise_slope=1.360000e+00 vno=2.652856e-09 rout=1.348242e+02 lout=1.112850e-08 rout_high=4.905752e+01
