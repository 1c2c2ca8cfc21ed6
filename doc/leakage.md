# Transmitter leakage, model against transistors

This table compares the Verilog-A model with the transistor mixer under transmitter leakage at exactly the LO frequency. `make leakage` wrote it. It fits the model at tt with `signoff sim signoff/mixer.toml model --corner tt --out build/sim/leakage_fit`, then runs seven cases on the transistor mixer (extracted core, schematic bias, lo_buffer and if_buffer) and on the model with the fitted card.

Each case has the wanted tone at -30 dBm and 2.42 GHz, and the leakage at 2.40 GHz at the level shown, lagging the LO source by 0° or 90°. Both sources are available power from 100 Ω. The IF DC is the differential output's mean from 60 to 110 ns, and the desensitisation is the drop of the 20 MHz line against the case without leakage. Without leakage the IF DC is 0.1 mV on the transistors and 0.0 mV on the model.

| leakage (dBm) | lag (°) | IF DC, transistors (mV) | IF DC, model (mV) | desensitisation, transistors (dB) | desensitisation, model (dB) | model − transistors (dB) |
|---|---|---|---|---|---|---|
| -25 | 0 | +12.4 | +12.6 | 0.00 | 0.00 | -0.00 |
| -25 | 90 | -68.4 | -69.1 | 0.05 | 0.06 | +0.01 |
| -20 | 0 | +22.0 | +22.4 | 0.02 | 0.01 | -0.00 |
| -20 | 90 | -121.1 | -122.2 | 0.20 | 0.20 | +0.01 |
| -15 | 0 | +39.4 | +39.8 | 0.05 | 0.04 | -0.01 |
| -15 | 90 | -210.5 | -213.1 | 1.01 | 0.77 | -0.24 |

The largest difference in desensitisation is 0.24 dB, against an aim of 1 dB.

The IF DC at a lag φ is −K cos(φ − θ). This table gives θ and K as the two lags of each level imply them. The model's fitted card puts θ at theta_deg less theta_rf_deg, 115.3° less 13.6°, which is 101.7°.

| leakage (dBm) | θ, transistors (°) | θ, model (°) | K, transistors (mV) | K, model (mV) |
|---|---|---|---|---|
| -25 | 100.3 | 100.4 | 69.5 | 70.2 |
| -20 | 100.3 | 100.4 | 123.1 | 124.2 |
| -15 | 100.6 | 100.6 | 214.1 | 216.8 |

The fitted card was r_in = 5009.5, c_in = 4.9846e-14, r_lo = 5530.5, c_lo = 1.7127e-14, g_c = 0.0059473, v_3 = 1.4557, v_sw = 0.042647, theta_deg = 115.28, f_lo = 2.4e+09, r_eff = 968.05, c_if = 7.3854e-13, v_lim = 1.1585, a_sf = 0.80117, r_out = 177.04, v_if_dc = 0.3743, theta_rf_deg = 13.575, v_5 = 1.0604.
