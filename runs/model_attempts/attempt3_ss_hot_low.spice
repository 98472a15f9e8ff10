* fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
* held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone
.model lna_fit lna rin=9.933562e+01 cin=4.323771e-13 c_high=5.355118e-13 r_high=9.747040e+01 l_low=1.640544e-05 r_low=6.448091e+02 tau_env=9.532758e-08 vin_env=1.902182e-01 vgain_env=1.184314e-01 gain_floor=5.800000e-01 gain=8.958526e+00 f_low=1.918959e+06 f_high=2.586141e+09 f_high2=4.773313e+09 g3=-9.840274e+00 vn=7.170825e-10 f_noise=4.733420e+07 noise_slope=1.580000e+00 vno=3.108496e-09 rout=1.331519e+02 lout=8.799120e-09 rout_high=4.266669e+01
