# Crossings

Written by `make crossings` (`python3 benches/crossings.py`) with the netlists of `signoff/lna.toml`,
so the core is extracted from its layout. A row's cell gives each printed value, and a value that
misses its row is marked MISSED.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | -40 | low |
| ff_hot_low | ff | 1.71 | 85 | low |
| ff_hot_high | ff | 1.71 | 85 | high |
| tt_cold_high | tt | 1.89 | -40 | high |

## Rows

| Row | ss_cold_low | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|
| gain | 19.3348 | 18.56955 | 19.23637 | 19.71658 |
| band_low | 2.17487 | 1.89754 | 1.142886 | 1.262677 |
| band_high | 1854.143 | 1734.919 | 1298.265 | 1421.201 |
| s11 | -11.51445 | -11.28021 | -10.70815 | -10.98104 |
| s11_stretch | -11.51445 MISSED | -11.28021 MISSED | -10.70815 MISSED | -10.98104 MISSED |
| input_resistance | 81.35385 | 85.49131 | 100.0581 | 97.71057 |
| s11_budget | -11.51445 | -11.28021 | -10.70815 | -10.98104 |
| headroom_m1 | 0.2801343 | 0.1532883 | 0.2088786 | 0.4811558 |
| headroom_m1c | 0.5624735 | 0.2867521 | 0.2935819 | 0.5461405 |
| headroom_m2 | 0.0857058 | 0.1139206 | 0.1302321 | 0.1239288 |
| headroom_m3 | 0.0857058 | 0.1139206 | 0.1302321 | 0.1239288 |
| nf | 3.178772 | 4.271857 | 4.15409 | 3.033306 |
| nf_stretch | 3.178772 MISSED | 4.271857 MISSED | 4.15409 MISSED | 3.033306 MISSED |
| nf_band | 3.90358 | 4.83891 MISSED | 4.60557 MISSED | 3.72869 |
| nf_gate_resistance | 3.22338 | 4.324 | 4.22882 | 3.0975 |
| nf_gate_band | 3.94013 | 4.88315 MISSED | 4.68108 MISSED | 3.78151 |
| loop_gain | 0.1754614 | 0.1784803 | 0.1911227 | 0.1889037 |
| kick | 0.253093 | 0.302607 | 0.520737 | 0.451024 |
| k_factor | 19.3348 | 17.9699 | 16.1345 | 16.4462 |
| delta | 0.663493 | 0.657247 | 0.694362 | 0.688838 |

## Block testbenches

| Bench | Figure | ss_cold_low | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|
| cgm_bias_op.sp | in_ua | 7.528893e+01 | 9.967929e+01 | 7.128787e+01 | 5.549104e+01 |
| cgm_bias_op.sp | gm_n_ms | 1.212498e+00 | 1.201595e+00 | 9.530404e-01 | 9.975177e-01 |
| cgm_bias_op.sp | ip_ua | 1.331157e+02 | 1.897828e+02 | 1.403712e+02 | 1.042072e+02 |
| cgm_bias_op.sp | startup_ua | 6.764545e-03 | 9.281659e-02 | 1.089066e-01 | 8.848318e-02 |
| cgm_bias_op.sp | idd_ua | 2.239255e+02 | 2.990293e+02 | 2.145379e+02 | 1.664436e+02 |
| cgm_bias_op.sp | r_kohm | 9.614270e-01 | 1.025025e+00 | 1.362106e+00 | 1.284184e+00 |
| cgm_bias_op.sp | gm_r | 1.165728e+00 | 1.231665e+00 | 1.298142e+00 | 1.280996e+00 |
| cgm_bias_op.sp | vbn_v | 1.038289e+00 | 1.055002e+00 | 1.015069e+00 | 9.952633e-01 |
| cgm_bias_op.sp | vbp_v | 1.616863e-01 | 2.186301e-01 | 3.134705e-01 | 4.155433e-01 |
| cgm_bias_start.sp | start_us_1us | 0.000000e+00 | 0.000000e+00 | 0.000000e+00 | 0.000000e+00 |
| cgm_bias_start.sp | start_us_50us | 5.800000e-01 | 0.000000e+00 | 0.000000e+00 | 0.000000e+00 |
| cgm_bias_start.sp | in_final_ua_1us | 7.528893e+01 | 9.967929e+01 | 7.128787e+01 | 5.549104e+01 |
| cgm_bias_start.sp | in_final_ua_50us | 7.528893e+01 | 9.967929e+01 | 7.128787e+01 | 5.549104e+01 |
| gate_replica_op.sp | vg1_v | 1.251633e+00 | 1.330607e+00 | 1.288629e+00 | 1.218392e+00 |
| gate_replica_op.sp | vcas_v | 1.640492e+00 | 1.613456e+00 | 1.617995e+00 | 1.819531e+00 |
| gate_replica_op.sp | pin_target_v | 3.549628e-01 | 5.235592e-01 | 5.075587e-01 | 3.709613e-01 |
| gate_replica_op.sp | drop_v | 6.950842e-02 | 9.654396e-02 | 9.200542e-02 | 7.046864e-02 |
| gate_replica_op.sp | replica_ua | 8.134411e+01 | 1.113301e+02 | 8.092549e+01 | 6.325620e+01 |
| gate_replica_op.sp | cascode_ua | 7.964904e+01 | 1.037827e+02 | 7.462904e+01 | 6.048005e+01 |
| gate_replica_op.sp | source_sat_v | 3.073982e-01 | 1.685769e-01 | 2.379873e-01 | 5.388145e-01 |
| gate_replica_op.sp | cascode_sink_sat_v | 1.369360e+00 | 1.222543e+00 | 1.252906e+00 | 1.557268e+00 |
| lna_core_ac.sp | pin_v | 3.351873e-01 | 4.885201e-01 | 4.786552e-01 | 3.601546e-01 |
| lna_core_ac.sp | out_v | 1.337408e+00 | 1.170726e+00 | 1.195114e+00 | 1.523376e+00 |
| lna_core_ac.sp | m1_sat_v | 2.805414e-01 | 1.525182e-01 | 2.081321e-01 | 4.811558e-01 |
| lna_core_ac.sp | m1c_sat_v | 5.596829e-01 | 2.893302e-01 | 2.962015e-01 | 5.461405e-01 |
| lna_core_ac.sp | m3_sat_v | 8.518315e-02 | 1.146740e-01 | 1.309770e-01 | 1.239288e-01 |
| lna_core_ac.sp | core_ma | 2.337050e+00 | 3.182665e+00 | 2.281437e+00 | 1.723505e+00 |
| lna_core_ac.sp | core_gain_db | 2.061567e+01 | 2.063249e+01 | 2.127722e+01 | 2.123951e+01 |
| sf_buffer_ac.sp | idd_ma | 3.221428e+00 | 4.498837e+00 | 3.305176e+00 | 2.546038e+00 |
| sf_buffer_ac.sp | out_dc_v | 1.053503e+00 | 7.237189e-01 | 6.865710e-01 | 9.669612e-01 |
| sf_buffer_ac.sp | gm_follower_ms | 1.744309e+01 | 1.509743e+01 | 1.254955e+01 | 1.498010e+01 |
| sf_buffer_ac.sp | sat_follower_p_v | 8.924684e-01 | 4.782197e-01 | 4.700229e-01 | 8.212397e-01 |
| sf_buffer_ac.sp | sat_follower_n_v | 8.924684e-01 | 4.782197e-01 | 4.700229e-01 | 8.212397e-01 |
| sf_buffer_ac.sp | sat_source_p_v | 2.651420e-01 | 4.382385e-01 | 5.535836e-01 | 5.820952e-01 |
| sf_buffer_ac.sp | sat_source_n_v | 2.651420e-01 | 4.382385e-01 | 5.535836e-01 | 5.820952e-01 |
| sf_buffer_ac.sp | gain_db | -1.02750e+00 | -1.83030e+00 | -1.79021e+00 | -1.28382e+00 |
| sf_buffer_ac.sp | cin_ff | 3.345854e+01 | 4.234317e+01 | 4.460926e+01 | 3.808772e+01 |
| sf_buffer_ac.sp | f_low_hz | 1.841221e+06 | 1.535125e+06 | 8.874290e+05 | 1.025139e+06 |
| sf_buffer_ac.sp | f_high_hz | 3.951801e+09 | 3.789990e+09 | 3.392301e+09 | 3.704523e+09 |
| sf_buffer_ac.sp | peak_db | -6.99725e-01 | -1.67733e+00 | -1.73717e+00 | -1.06209e+00 |
| sf_buffer_ac.sp | f_low_mhz | 1.841221e+00 | 1.535125e+00 | 8.874290e-01 | 1.025139e+00 |
| sf_buffer_ac.sp | f_high_mhz | 3.951801e+03 | 3.789990e+03 | 3.392301e+03 | 3.704523e+03 |
| sf_buffer_ac.sp | vn_in_nv | 1.870035e+00 | 2.813478e+00 | 2.940692e+00 | 2.005940e+00 |
| sf_buffer_ac.sp | f_share | 3.460653e-02 | 7.833319e-02 | 8.557717e-02 | 3.981941e-02 |
