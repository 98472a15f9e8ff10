* fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
* held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone
.model lna_fit lna rin=8.988757e+01 cin=4.116651e-13 c_high=5.678825e-13 r_high=8.844872e+01 l_low=1.579959e-05 r_low=5.940534e+02 tau_env=1.427908e-07 vin_env=1.559515e-01 vgain_env=1.178418e-01 gain_floor=4.000000e-01 gain=8.623232e+00 f_low=1.906167e+06 f_high=2.471259e+09 f_high2=7.083985e+09 g3=-5.237188e+00 vn=5.419798e-10 f_noise=7.389996e+07 noise_slope=1.340000e+00 vno=1.949758e-09 rout=1.140668e+02 lout=7.271080e-09 rout_high=4.174364e+01
