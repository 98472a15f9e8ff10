# Model spot checks

Each record of the Verilog-A model is checked once against the transistors at each corner, with the core extracted from its layout. The model values are read from `sweep_CORNER.csv`, `iip3_CORNER.csv` and `p1db_CORNER.csv`, which `python3 model/records.py model` wrote. The transistor values for gain, S11 and noise figure are read from the block records in `build/records_work/signoff/spec/model/CORNER`, and those for IIP3 and P1dB come from new transients through the same decks. A difference is the model minus the transistors. Values at 2 GHz are interpolated in log frequency between the nearest points of each record.

- fitted: input admittance, gain from the pins and output impedance from 10 MHz to 3 GHz without 80 to 125 MHz and 0.8 to 1.25 GHz; loaded gain at 500 MHz; noise figure from 10 MHz to 3 GHz; IIP3 at 300 and 310 MHz, -30 dBm a tone; pins and load of a 500 MHz tone at -10 and -4 dBm, and the start of the -10 dBm one
- held out: 100 MHz and 1 GHz, IIP3 at 900 and 910 MHz, the -14 dBm tone

## tt

The card is `.model lna_fit lna rin=1.022154e+02 cin=4.395984e-13 c_high=6.073202e-13 r_high=1.091845e+02 l_low=1.923378e-05 r_low=6.522357e+02 tau_env=2.005551e-07 vin_env=1.583922e-01 vgain_env=1.245957e-01 gain_floor=4.150000e-01 gain=9.922276e+00 f_low=1.453289e+06 f_high=2.036323e+09 f_high2=5.288369e+09 g3=-6.278989e+00 vn=6.466316e-10 f_noise=5.158937e+07 noise_slope=1.360000e+00 vno=2.652856e-09 rout=1.348242e+02 lout=1.112850e-08 rout_high=4.905752e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 19.868 dB | 19.865 dB | +0.003 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 18.776 dB | 18.787 dB | -0.011 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 15.489 dB | 14.805 dB | +0.683 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -30.271 dB | -30.549 dB | +0.278 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -11.114 dB | -10.891 dB | -0.224 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -7.629 dB | -7.718 dB | +0.090 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.181 dB | 4.273 dB | -0.092 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 4.085 dB | 3.976 dB | +0.109 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 5.287 dB | 5.244 dB | +0.043 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | 0.897 dBm | 0.441 dBm | +0.456 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -13.564 dBm | -13.096 dBm | -0.468 dB | `python3 model/records.py spots` |

## ss_hot

The card is `.model lna_fit lna rin=1.202106e+02 cin=4.690434e-13 c_high=6.299678e-13 r_high=1.320942e+02 l_low=2.379405e-05 r_low=7.736504e+02 tau_env=2.366826e-07 vin_env=1.530341e-01 vgain_env=1.031255e-01 gain_floor=5.100000e-01 gain=1.055552e+01 f_low=1.128257e+06 f_high=1.687712e+09 f_high2=4.378718e+09 g3=-9.616492e+00 vn=7.675500e-10 f_noise=3.926135e+07 noise_slope=1.320000e+00 vno=3.294340e-09 rout=1.543303e+02 lout=1.597280e-08 rout_high=5.505487e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 20.395 dB | 20.391 dB | +0.004 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 18.757 dB | 18.742 dB | +0.014 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 14.528 dB | 13.453 dB | +1.075 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -20.313 dB | -20.566 dB | +0.253 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -10.745 dB | -10.532 dB | -0.213 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -7.762 dB | -7.973 dB | +0.210 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.484 dB | 4.575 dB | -0.091 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 4.767 dB | 4.633 dB | +0.135 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 6.259 dB | 6.235 dB | +0.024 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | -1.426 dBm | -2.246 dBm | +0.820 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -15.583 dBm | -14.329 dBm | -1.254 dB | `python3 model/records.py spots` |

## ss_cold

The card is `.model lna_fit lna rin=1.144652e+02 cin=4.696076e-13 c_high=6.096584e-13 r_high=1.282777e+02 l_low=2.357765e-05 r_low=7.927919e+02 tau_env=3.784081e-07 vin_env=1.271061e-01 vgain_env=8.659120e-02 gain_floor=4.500000e-01 gain=1.031316e+01 f_low=1.204932e+06 f_high=1.807172e+09 f_high2=4.535529e+09 g3=-7.402630e+00 vn=5.907463e-10 f_noise=5.912470e+07 noise_slope=1.180000e+00 vno=2.484468e-09 rout=1.452120e+02 lout=1.426280e-08 rout_high=5.468243e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 20.198 dB | 20.195 dB | +0.003 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 18.781 dB | 18.786 dB | -0.005 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 14.875 dB | 13.934 dB | +0.941 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -22.652 dB | -22.956 dB | +0.304 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -10.885 dB | -10.655 dB | -0.230 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -7.711 dB | -7.888 dB | +0.177 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 3.637 dB | 3.694 dB | -0.057 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 3.483 dB | 3.373 dB | +0.111 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 4.659 dB | 4.626 dB | +0.033 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | -0.245 dBm | -1.274 dBm | +1.029 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -16.393 dBm | -15.425 dBm | -0.968 dB | `python3 model/records.py spots` |

## ff_cold

The card is `.model lna_fit lna rin=8.988757e+01 cin=4.116651e-13 c_high=5.678825e-13 r_high=8.844872e+01 l_low=1.579959e-05 r_low=5.940534e+02 tau_env=1.397232e-07 vin_env=1.559563e-01 vgain_env=1.170518e-01 gain_floor=4.000000e-01 gain=8.623232e+00 f_low=1.906167e+06 f_high=2.471259e+09 f_high2=7.083985e+09 g3=-5.199267e+00 vn=5.419798e-10 f_noise=7.389996e+07 noise_slope=1.340000e+00 vno=1.949758e-09 rout=1.140668e+02 lout=7.271080e-09 rout_high=4.174364e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 18.659 dB | 18.657 dB | +0.001 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 17.988 dB | 17.987 dB | +0.001 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 15.637 dB | 15.330 dB | +0.307 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -24.547 dB | -24.362 dB | -0.185 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -11.342 dB | -11.206 dB | -0.136 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -7.493 dB | -7.478 dB | -0.015 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.000 dB | 4.075 dB | -0.075 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 3.406 dB | 3.323 dB | +0.083 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 4.306 dB | 4.263 dB | +0.043 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | 2.028 dBm | 2.136 dBm | -0.108 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -13.351 dBm | -12.598 dBm | -0.753 dB | `python3 model/records.py spots` |

## ss_hot_low

The card is `.model lna_fit lna rin=9.933562e+01 cin=4.323771e-13 c_high=5.355118e-13 r_high=9.747040e+01 l_low=1.640544e-05 r_low=6.448091e+02 tau_env=9.532758e-08 vin_env=1.902182e-01 vgain_env=1.184314e-01 gain_floor=5.800000e-01 gain=8.958526e+00 f_low=1.918959e+06 f_high=2.586141e+09 f_high2=4.773313e+09 g3=-9.840274e+00 vn=7.170825e-10 f_noise=4.733420e+07 noise_slope=1.580000e+00 vno=3.108496e-09 rout=1.331519e+02 lout=8.799120e-09 rout_high=4.266669e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 18.982 dB | 18.980 dB | +0.002 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 18.187 dB | 18.189 dB | -0.002 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 15.458 dB | 14.871 dB | +0.587 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -31.773 dB | -31.693 dB | -0.080 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -11.450 dB | -11.238 dB | -0.212 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -7.537 dB | -7.564 dB | +0.027 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.771 dB | 4.853 dB | -0.082 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 4.734 dB | 4.665 dB | +0.069 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 5.977 dB | 5.950 dB | +0.027 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | -1.201 dBm | -1.621 dBm | +0.419 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -13.702 dBm | -12.699 dBm | -1.003 dB | `python3 model/records.py spots` |

Gain is from the pins to the mixer load, S11 is against 100 Ohm differential and the noise figure is against 290 K. IIP3 uses -30 dBm available power per tone. P1dB is the available power at which the load voltage over half the source's open-circuit voltage has fallen 1 dB, and the transistors' levels are in `spots_p1db_CORNER.csv`.
