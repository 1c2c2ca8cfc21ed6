# Transmitter leakage, model against transistors

This table compares the Verilog-A model with the transistor mixer under transmitter leakage at exactly the LO frequency. `make leakage` wrote it. It fits the model at tt with `signoff sim signoff/mixer.toml model --corner tt --out build/sim/leakage_fit`, then runs seven cases on the transistor mixer (extracted core, schematic bias, lo_buffer and if_buffer) and on the model with the fitted card.

Each case has the wanted tone at -30 dBm and 2.42 GHz, and the leakage at 2.40 GHz at the level shown, lagging the LO source by 0° or 90°. Both sources are available power from 100 Ω. The IF DC is the differential output's mean from 60 to 110 ns, and the desensitisation is the drop of the 20 MHz line against the case without leakage. Without leakage the IF DC is 0.1 mV on the transistors and 0.0 mV on the model.

| leakage (dBm) | lag (°) | IF DC, transistors (mV) | IF DC, model (mV) | desensitisation, transistors (dB) | desensitisation, model (dB) | model − transistors (dB) |
|---|---|---|---|---|---|---|
| -25 | 0 | +13.2 | +13.4 | 0.00 | 0.00 | +0.00 |
| -25 | 90 | -72.6 | -73.3 | 0.04 | 0.06 | +0.01 |
| -20 | 0 | +23.5 | +23.8 | 0.01 | 0.01 | -0.00 |
| -20 | 90 | -128.6 | -129.7 | 0.18 | 0.20 | +0.02 |
| -15 | 0 | +42.1 | +42.2 | 0.04 | 0.04 | +0.00 |
| -15 | 90 | -223.9 | -226.2 | 0.96 | 0.77 | -0.18 |

The largest difference in desensitisation is 0.18 dB, against an aim of 1 dB.

The IF DC at a lag φ is −K cos(φ − θ). This table gives θ and K as the two lags of each level imply them. The model's fitted card puts θ at theta_deg less theta_rf_deg, 115.3° less 13.6°, which is 101.7°.

| leakage (dBm) | θ, transistors (°) | θ, model (°) | K, transistors (mV) | K, model (mV) |
|---|---|---|---|---|
| -25 | 100.3 | 100.4 | 73.8 | 74.5 |
| -20 | 100.3 | 100.4 | 130.8 | 131.9 |
| -15 | 100.6 | 100.6 | 227.8 | 230.1 |

The fitted card was r_in = 5009.7, c_in = 4.9847e-14, r_lo = 5530.5, c_lo = 1.7127e-14, g_c = 0.0059472, v_3 = 1.4599, v_sw = 0.042609, theta_deg = 115.28, f_lo = 2.4e+09, r_eff = 968.47, c_if = 8.0394e-13, v_lim = 1.1584, a_sf = 0.84142, r_out = 124, v_if_dc = 0.54079, theta_rf_deg = 13.575, v_5 = 1.0602.
