# Transmitter leakage, model against transistors

This table compares the Verilog-A model with the transistor mixer under transmitter leakage at exactly the LO frequency. `make leakage` wrote it. It fits the model at tt with `signoff sim signoff/mixer.toml model --corner tt --out build/sim/leakage_fit`, then runs seven cases on the transistor mixer (extracted core, schematic bias, lo_buffer and if_buffer) and on the model with the fitted card.

Each case has the wanted tone at -30 dBm and 2.42 GHz, and the leakage at 2.40 GHz at the level shown, lagging the LO source by 0° or 90°. Both sources are available power from 100 Ω. The IF DC is the differential output's mean from 60 to 110 ns, and the desensitisation is the drop of the 20 MHz line against the case without leakage. Without leakage the IF DC is 0.1 mV on the transistors and 0.0 mV on the model.

| leakage (dBm) | lag (°) | IF DC, transistors (mV) | IF DC, model (mV) | desensitisation, transistors (dB) | desensitisation, model (dB) | model − transistors (dB) |
|---|---|---|---|---|---|---|
| -25 | 0 | +12.4 | +28.5 | 0.00 | 0.01 | +0.01 |
| -25 | 90 | -68.4 | -64.2 | 0.05 | 0.05 | -0.00 |
| -20 | 0 | +22.0 | +50.7 | 0.02 | 0.04 | +0.02 |
| -20 | 90 | -121.1 | -113.7 | 0.20 | 0.16 | -0.04 |
| -15 | 0 | +39.4 | +89.7 | 0.05 | 0.12 | +0.07 |
| -15 | 90 | -210.5 | -199.5 | 1.01 | 0.49 | -0.52 |

The largest difference in desensitisation is 0.52 dB, against an aim of 1 dB.

The IF DC at a lag φ is −K cos(φ − θ). This table gives θ and K as the two lags of each level imply them, beside the model's fitted theta_deg of 115.3°.

| leakage (dBm) | θ, transistors (°) | θ, model (°) | K, transistors (mV) | K, model (mV) |
|---|---|---|---|---|
| -25 | 100.3 | 114.0 | 69.5 | 70.2 |
| -20 | 100.3 | 114.0 | 123.1 | 124.5 |
| -15 | 100.6 | 114.2 | 214.1 | 218.8 |

The fitted card was r_in = 5009.5, c_in = 4.9846e-14, r_lo = 5530.5, c_lo = 1.7127e-14, g_c = 0.0059473, v_3 = 1.4557, v_sw = 0.042647, theta_deg = 115.28, f_lo = 2.4e+09, r_eff = 968.05, c_if = 7.3854e-13, v_lim = 1.1585, a_sf = 0.80117, r_out = 177.04, v_if_dc = 0.3743.
