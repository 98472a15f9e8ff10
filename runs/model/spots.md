# Model spot checks

Each record of the Verilog-A model is checked once against the transistors at tt, with the core extracted from its layout. The model values are read from `sweep_tt.csv`, `iip3_tt.csv` and `p1db_tt.csv`, which `python3 model/records.py model` wrote. The transistor values for gain, S11 and noise figure are read from the block records in `build/records_work/signoff/spec/model/tt`, and those for IIP3 and P1dB come from new transients through the same decks. A difference is the model minus the transistors. Values at 2 GHz are interpolated in log frequency between the nearest points of each record.

The card is `.model lna_fit lna rin=9.856004e+01 cin=9.774913e-13 gain=9.963706e+00 f_low=1.457842e+06 f_high=2.042846e+09 f_high2=5.277283e+09 g3=-5.839197e+00 vout_max=1.006550e+00 sharpness=2.200000e+00 vn=6.077100e-10 f_noise=5.236317e+07 noise_slope=1.420000e+00 vno=3.435021e-09 rout=1.349479e+02 lout=1.122674e-08 rout_high=4.983944e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 19.904 dB | 19.901 dB | +0.003 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 18.821 dB | 18.828 dB | -0.007 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 15.533 dB | 14.852 dB | +0.681 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -30.083 dB | -31.046 dB | +0.963 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -10.701 dB | -11.206 dB | +0.504 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -5.670 dB | -8.024 dB | +2.353 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.175 dB | 4.256 dB | -0.082 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 3.914 dB | 3.940 dB | -0.027 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 5.077 dB | 5.159 dB | -0.082 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | 0.529 dBm | 0.356 dBm | +0.173 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -12.854 dBm | -13.132 dBm | +0.278 dB | `python3 model/records.py spots` |

Gain is from the pins to the mixer load, S11 is against 100 Ohm differential and the noise figure is against 290 K. IIP3 uses -30 dBm available power per tone. P1dB is the available power at which the load voltage over half the source's open-circuit voltage has fallen 1 dB, and the transistors' levels are in `spots_p1db_tt.csv`.
