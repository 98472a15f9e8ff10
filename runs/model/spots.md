# Model spot checks

Each record of the Verilog-A model is checked once against the transistors at tt, with the core extracted from its layout. The model values are read from `sweep_tt.csv`, `iip3_tt.csv` and `p1db_tt.csv`, which `python3 model/records.py model` wrote. The transistor values for gain, S11 and noise figure are read from the block records in `build/records_work/signoff/spec/model/tt`, and those for IIP3 and P1dB come from new transients through the same decks. A difference is the model minus the transistors. Values at 2 GHz are interpolated in log frequency between the nearest points of each record.

The card is `.model lna_fit lna rin=9.022445e+01 cin=1.137227e-12 gain=1.114807e+01 f_low=3.576586e+06 f_high=1.627342e+09 f_high2=5.847002e+09 g3=-7.168329e+00 vout_max=1.126403e+00 sharpness=2.900000e+00 vn=6.559038e-10 f_noise=6.258658e+07 noise_slope=1.680000e+00 vno=2.631543e-09 rout=1.348731e+02 lout=1.151014e-08 rout_high=4.299023e+01`.

| Record | Point | Model | Transistors | Difference | Command |
|---|---|---|---|---|---|
| Gain | 100 MHz | 20.869 dB | 20.866 dB | +0.003 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 1000 MHz | 19.313 dB | 19.309 dB | +0.004 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Gain | 2000 MHz | 15.512 dB | 14.766 dB | +0.746 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 100 MHz | -24.219 dB | -27.770 dB | +3.550 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 1000 MHz | -9.772 dB | -10.457 dB | +0.685 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| S11 | 2000 MHz | -4.995 dB | -7.657 dB | +2.662 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_ac.txt) |
| Noise figure | 100 MHz | 4.620 dB | 4.695 dB | -0.075 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 1000 MHz | 4.133 dB | 4.144 dB | -0.011 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| Noise figure | 2000 MHz | 5.293 dB | 5.355 dB | -0.062 dB | `signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff` (block_noise.txt) |
| IIP3 | 900 and 910 MHz | 0.508 dBm | 0.712 dBm | -0.204 dB | `python3 model/records.py spots` |
| P1dB | 500 MHz | -11.759 dBm | -11.942 dBm | +0.183 dB | `python3 model/records.py spots` |

Gain is from the pins to the mixer load, S11 is against 100 Ohm differential and the noise figure is against 290 K. IIP3 uses -30 dBm available power per tone. P1dB is the available power at which the load voltage over half the source's open-circuit voltage has fallen 1 dB, and the transistors' levels are in `spots_p1db_tt.csv`.
