# Crossings

The locked corners pair slow transistors with wcs resistors and fast transistors with bcs resistors. The specification's ranges also allow the other pairings, so every bench was run once at four crossings, with the extracted core and the other blocks as schematics.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_bcs | ss | 1.14 V | 85 °C | bcs |
| ss_cold_bcs | ss | 1.14 V | −20 °C | bcs |
| ff_hot_low | ff | 1.14 V | 85 °C | bcs |
| ff_cold_wcs | ff | 1.26 V | −20 °C | wcs |

You repeat the run with `make crossings`, which draws and extracts the core and then runs `signoff run sweeps/crossings.toml`. That configuration holds every bench of signoff/mixer.toml and one row for each with the specification's limit. It is not part of CI. The run took 11.5 minutes on 8 cores.

## Results

| row | limit | ss_hot_bcs | ss_cold_bcs | ff_hot_low | ff_cold_wcs |
|---|---|---|---|---|---|
| converts (dB) | ≥ 40 | 81.9 | 83.5 | 66.4 | 69.3 |
| gain (dB) | ≥ 6 | 7.15 | 7.17 | 7.96 | 10.07 |
| iip3, worse side (dBm) | ≥ −4 | +1.04 | +4.16 | −2.27 | no figure |
| p1db (dBm) | ≥ −14 | −9.32 | −7.40 | −11.54 | −9.68 |
| power (mW) | ≤ 12 at tt | 5.70 | 4.88 | 6.35 | 6.09 |
| loop_gain | < 0.8 | 0.179 | 0.127 | 0.226 | 0.246 |
| settle (µs) | ≤ 1 | 0.02 | 0.02 | 0.02 | 0.04 |
| lo_feedthrough, nominal devices (dBc) | ≤ −40 | −95.8 | −97.2 | −97.2 | −100.3 |
| saturation (mV) | ≥ 0 | 37.6 | 34.5 | 57.2 | 132.7 |
| no_latch (mV) | ≤ 5 | 0.000 | 0.000 | 0.000 | 0.000 |
| injection_advantage, stretch (dB) | ≥ 6 | 3.71 | 3.39 | 3.91 | 4.32 |
| noise_figure, stretch estimate (dB) | ≤ 15 | 13.96 | 11.44 | 14.48 | 12.96 |

The lowest gain is at the slow hot crossing with bcs resistors, and the least saturation margin at the slow cold crossing with bcs resistors, where the transconductors set it. The fast hot crossing at 1.14 V has the least linearity, with an IIP3 of −2.27 dBm and a P1dB of −11.5 dBm, because the Widlar current is highest there.

## The case that gave no figure

In the run above the iip3 bench ran −32 and −27 dBm per tone alone, and at ff_cold_wcs it refused its figure. The low-side IM3 slope between the two levels was 3.408, just outside the 2.6 to 3.4 that the bench accepts. The intercepts it computed were +4.66 dBm (low side) and +2.81 dBm (high side), with the products 27.7 dB above the single-tone leak.

The bench now steps both tones down by 5 dB while a pair is refused. In `signoff sim signoff/crossings.toml iip3 --corner ff_cold_wcs` the pair −32/−27 dBm was refused again with a low-side slope of 3.429, and the pair −37/−32 dBm qualified with slopes of 3.015 and 3.001 and the products 21.92 dB above the leak. It gave +3.37 dBm on the high side and +5.75 dBm on the low side. The iip3_crossings row of signoff/crossings.toml now runs at all four crossings, and `signoff run signoff/crossings.toml --only spec -j 1` met it at each, with −2.27 dBm at ff_hot_low the least.

The gain and saturation rows of signoff/crossings.toml hold the other cases that once failed at the crossings (see doc/failures.md).
