* fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
* held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone
.model lna_fit lna rin=1.202106e+02 cin=4.690434e-13 c_high=6.299678e-13 r_high=1.320942e+02 l_low=2.379405e-05 r_low=7.736504e+02 tau_env=9.816298e-09 vin_env=1.530262e-01 vgain_env=1.286453e-01 gain_floor=1.500000e-01 gain=1.055552e+01 f_low=1.128257e+06 f_high=1.687712e+09 f_high2=4.378718e+09 g3=0.000000e+00 vn=7.675500e-10 f_noise=3.926135e+07 noise_slope=1.320000e+00 vno=3.294340e-09 rout=1.543303e+02 lout=1.597280e-08 rout_high=5.505487e+01
