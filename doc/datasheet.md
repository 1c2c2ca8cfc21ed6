# orrinjectmixer datasheet

## Function

orrinjectmixer is a double-balanced active downconversion mixer for a 2.4 GHz CW and FMCW radar receiver on IHP SG13G2. It takes the RF input from the LNA and the LO at 2.40 GHz, and it delivers a differential IF to the baseband filter. Its IF load uses dynamic current injection. A cross-coupled PMOS pair supplies about 0.4 of the current that the switching quad draws at tt, so the rppd load resistor can be large at a small DC drop, and diode-connected NMOS limiters keep the pair from latching.

```
            vdd ─────────────┬──────────────┬───────────────┐
                          if_load         if_load          │
   lo_p/lo_n              RL ∥ injector  RL ∥ injector  if_buffer ──► if_p / if_n
   ──► lo_buffer ──► quad gates          x ─┤├─ y ──────►  (NMOS followers into
   (AC in, self-biased     │               limiters          10 kΩ ∥ 1 pF)
    inverters, cap_cmim    │ quad (4 NMOS)
    divider to v_locm)     │
   rf_p/rf_n ──cap_cmim──► rf_gm (pseudo-differential common source)
   ibias ──► bias: Widlar core current, vb_rf, v_inj replica, v_locm replica, vb_sf
```

## Ports

| port | direction | level | notes |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | from a 100 Ω differential source, the LNA |
| lo_p, lo_n | in | AC-coupled inside | 2.40 GHz, 0 dBm available from 100 Ω differential |
| if_p, if_n | out | DC 0.54 to 0.71 V, 0.63 V at tt | into 10 kΩ ∥ 1 pF differential, the baseband filter |
| ibias | in | 50 µA sunk to vss | 0.57 to 0.72 V at the pin, 0.64 V at tt |
| vdd, vss | supply | 1.14 to 1.26 V | |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| supply vdd | 1.14 V | 1.20 V | 1.26 V |
| temperature | −20 °C | 27 °C | 85 °C |
| bias current into ibias | | 50 µA | |
| LO frequency | | 2.40 GHz | |
| LO level, available from 100 Ω | | 0 dBm | |
| RF source impedance, differential | | 100 Ω | |
| IF load, differential | | 10 kΩ ∥ 1 pF | |


## Electrical characteristics

The figures below come from the clean-clone CI run of commit 99a31d7, with the core drawn and extracted and the other blocks as schematics with junction areas and estimated wire loads, unless a row names another run. Typical is tt at 1.20 V and 27 °C. Minimum and maximum are taken over the four sign-off corners, tt, ss_cold (1.14 V, −20 °C, wcs resistors and capacitors), ss_hot (1.14 V, 85 °C, wcs) and ff_cold (1.26 V, −20 °C, bcs). A figure marked model comes from the Verilog-A model with its parameters fitted at the corner, and one marked estimate from .noise with the quad frozen.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain | −30 dBm at 2.42 GHz, 20 MHz IF | 7.76 | 8.43 | 8.61 | dB | extracted, CI run on commit 99a31d7 |
| IF line over every other line | −30 dBm, 1 to 200 MHz | 65.7 | 69.7 | 72.0 | dB | extracted, CI run on commit 99a31d7 |
| IIP3, worse side | two tones at 2.44 and 2.46 GHz, −27 dBm each | −2.85 | −1.45 | −0.24 | dBm | minimum on schematic transistors at ss_hot, typical and maximum extracted, CI run on commit 99a31d7 |
| input 1 dB compression | 2.42 GHz | −11.39 | −10.87 | −10.04 | dBm | extracted, CI run on commit 99a31d7 |
| supply power | LO running, no RF | | 6.06 | | mW | extracted, CI run on commit 99a31d7 |
| loop gain of the injection pair | broken loop at 1 kHz, largest of three quad states | 0.240 | 0.246 | 0.248 | | extracted, CI run on commit 99a31d7 |
| bias settling | after a 10 µs supply ramp, to 1% | 0.02 | 0.04 | 0.04 | µs | extracted, CI run on commit 99a31d7 |
| LO-to-IF feedthrough | worst of 20 mismatch seeds, no RF | | −56.1 | | dBc | extracted, CI run on commit 99a31d7 |
| least VDS − VDSAT, transconductors and conducting quad device | every burst from −14 dBm up to the corner's compression point | 55.4 | 99.0 | 99.0 | mV | extracted, CI run on commit 99a31d7 |
| least VDS − VDSAT, follower sinks | the same bursts | 198.5 | 285.7 | 354.8 | mV | extracted, CI run on commit 99a31d7 |
| IF DC shift after a blocker | 100 ns after each of the same bursts | | 0.000 | 0.000 | mV | extracted, CI run on commit 99a31d7 |
| IF bandwidth | 3 dB below the 20 MHz gain | | 141 | | MHz | extracted, 60 µm quad, `make curves` on commit 6f8e2df |
| DSB noise figure | 20 MHz IF | | 13.8 | | dB | estimate, extracted, CI run on commit 99a31d7 |
| 1/f corner of the IF path | device noise at the output twice its 20 MHz value | | 246 | | kHz | estimate, extracted, CI run on commit 99a31d7 |
| RF input, each side to vss | 2.42 GHz | 4.65 ∥ 64.5 | 5.06 ∥ 65.5 | 5.51 ∥ 66.8 | kΩ ∥ fF | extracted, fitted for the model, CI run on commit 99a31d7 |
| LO input, each side to vss | 2.40 GHz | 4.72 ∥ 13.8 | 5.54 ∥ 17.1 | 9.06 ∥ 19.9 | kΩ ∥ fF | extracted, fitted for the model, CI run on commit 99a31d7 |
| IF output resistance, each side | | 105 | 125 | 148 | Ω | extracted, fitted for the model, CI run on commit 99a31d7 |
| model gain error | model CG against transistor CG | 0.335 | 0.365 | 0.365 | dB | model, extracted, CI run on commit 99a31d7 |

Each minimum and maximum of an impedance column is taken element by element, so a pair such as 4.65 ∥ 64.5 was not seen together at one corner. The saturation margin is least at ss_hot, where the conducting quad device keeps 55.4 mV at −11.39 dBm, that corner's compression point. The IIP3 bench refuses a figure whose IM3 slope lies outside 2.6 to 3.4 or whose products stand less than 20 dB above the single tone's leak. It took −32 and −27 dBm at every corner, with slopes of 2.96 to 3.08 on the extracted core.

On schematic transistors the mixer was run at the seven corners of signoff/schematic.toml, and the least IIP3 among them is −2.85 dBm at ss_hot (1.14 V, 85 °C, wcs passives). Of those corners, the fast corners at 1.26 V and 85 °C give −2.21 dBm with bcs passives and −2.76 dBm with wcs passives, and ff_cold_wcs gives −1.36 dBm. Fast transistors at 1.14 V and 85 °C were not run on schematic transistors, so this least figure does not cover them. On the extracted core the least is −2.33 dBm at ss_hot among the sign-off corners and −2.03 dBm at ff_hot_low (1.14 V, 85 °C, bcs) among the crossings.

## Untrimmed IF offset

The mixer has no trim. Over the 20 fixed mismatch seeds of the feedthrough bench at tt (`signoff sim signoff/mixer.toml feedthrough --corner tt --schematic`), the differential output offset had a sigma of 2.31 mV and ranged from −2.01 to +5.11 mV. The IF nodes x and y carry a sigma of 2.86 mV and range from −3.42 to +5.95 mV, so the followers, at 0.87 of gain, add little of their own. With the earlier 27/0.13 µm followers the output sigma was 4.46 mV, most of it from the followers.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench freezes the quad once switched and once at its crossing, reads the noise made after the quad at the IF output and the noise made ahead of it at the transconductor drains at 2.42 GHz, and weights the two states by the time the LO spends in each. Noise ahead of the quad is taken as white, since commutation moves the transconductors' flicker noise to the LO harmonics. The double-sideband NF against IF frequency at tt, from the noise bench on the extracted core in the CI run of commit 99a31d7, is:

| IF frequency | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 20 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| DSB NF estimate (dB) | 37.0 | 27.2 | 18.7 | 14.6 | 13.9 | 13.8 | 13.1 |

FMCW beat tones lie at kilohertz to megahertz, so the 1/f corner of the IF path matters here even though the specification's NF is at 20 MHz. The corner is where the device noise at the output reaches twice its 20 MHz value, 246 kHz at tt. At 100 kHz the injectors carry 57% of the device noise, the RB resistors 16%, the quad at its crossing 11% and the followers and their sinks 5%.

The followers sit directly on the IF, so they are 216/0.5 µm with 144/1 µm sinks, which brought the corner down from 721 kHz with the earlier 27/0.13 µm followers. The injectors now set it. A corner of 100 kHz would need about four times their gate area, which lies in the drawn core and needs a new layout and a new IF pole, so it is not reached. doc/failures.md gives the estimate.

## Curves

`make curves` ran these transistor sweeps at tt with the extracted core on commit 6f8e2df, and doc/plots.py drew them from the CSV files under runs/curves/. That circuit had the 60 µm quad, a third of the core current injected and 27/0.13 µm followers. The sweeps were not rerun on the present circuit, whose compression point at tt lies at −10.87 dBm and whose IIP3 at tt is −1.45 dBm.

![Gain against IF frequency](gain_vs_if.png)

The gain stays within 3 dB of its 20 MHz value up to 141 MHz.

![Gain against input power](gain_vs_pin.png)

The input 1 dB compression point of this sweep is −8.78 dBm.

![IM3 against input power](im3_vs_pin.png)

Lines of slope 1 and 3 fitted at and below −28 dBm per tone meet at an IIP3 of +2.82 dBm on the worse side. The iip3 row takes the products at −27 dBm alone, and gives −1.45 dBm at tt on the present circuit.

## Transmitter leakage

Leakage at exactly the LO frequency converts to an IF DC that uses the same headroom as the wanted signal, in proportion to the cosine of its phase against the LO less about 100°. `make records` fitted the model at tt and ran 25 records of a −30 dBm FMCW beat tone at 2 MHz, with the leakage swept from −30 to −5 dBm at four lags behind the LO, on commit 21aed01, before the quad, the injection and the followers changed. The records were not rerun on the present circuit. The SFDR is the beat tone over the largest other line from 1 to 200 MHz, taken from runs/records/sfdr.csv.

![Beat-tone SFDR against leakage power](sfdr.png)

Without leakage the SFDR is 76.1 dB. With leakage the second harmonic of the beat sets it, and it falls by about 1 dB for each dB of leakage. At a lag of 90°, where the IF DC is largest, it is 59.6 dB at −30 dBm and 40.3 dB at −15 dBm. At −5 dBm and 90° the IF DC reaches −496 mV and the beat's gain falls by 10 dB. These figures come from the model. doc/leakage.md compares the model with the transistors at −25 to −15 dBm, where the desensitisation agrees within 0.24 dB and the IF DC within 2%.

## Model

model/mixer.va is a Verilog-A model of the mixer for system simulation, compiled by `make model` with OpenVAF. Its ports are rf_p, rf_n, lo_p, lo_n, if_p, if_n and vss. The model bench fits its parameters at each corner from runs of the blocks, and the README's Model section lists them. In the CI run of commit 99a31d7 the model's conversion gain lay within 0.37 dB of the transistors' with the extracted core at every corner. At tt its input P1dB was −10.50 dBm against −10.87 dBm, but its IIP3 was +1.68 dBm against −1.45 dBm. The model takes its third-order term from the held core, so the likeliest cause is the IF node's earlier compression under the stronger injection, which the model's node leaves out, but no run has separated it.

## Stretch rows

The specification's two stretch rows gate nothing and are reported here as they stand.

| row | limit | figure at tt | state |
|---|---|---|---|
| gain over a resistive-load version of equal current and sizes, schematic | ≥ 6 dB | 3.96 dB | unmet |
| DSB noise figure at 20 MHz, an estimate | ≤ 15 dB | 13.8 dB | met |

The resistive comparison would need the transconductors near gm/ID 4.4 to reach 6 dB, and their VDSAT would not fit the 1.14 V supply.

## Quadrature version

An I/Q version gives two IF outputs from one RF input. One transconductor pair feeds two quads, each with its own IF load and followers, and a polyphase network, limiters and NAND gates make four 25% LO phases at 2.4 GHz. Its ports are those of the mixer with if_i_p, if_i_n, if_q_p and if_q_n in place of if_p and if_n, and the Q output lags I by 90° for an RF above the LO. Its blocks are schematics, with the figures below from signoff/quadrature.toml in the CI run on commit 99a31d7. Its quad, transconductors and follower sinks stay saturated up to its own compression point at every corner, with the least margin 90.5 mV at ss_cold. Its IIP3 keeps 0.24 dB of margin at ss_hot.

| parameter | condition | min | typ | max | unit |
|---|---|---|---|---|---|
| conversion gain, each channel | −30 dBm at 2.42 GHz, 20 MHz IF | 8.56 | 9.38 | 9.65 | dB |
| I/Q gain error | | 0.000 | 0.000 | 0.284 | dB |
| I/Q phase error, from 90° | | 0.031 | 0.031 | 0.298 | ° |
| IIP3, worse channel and side | two tones at 2.44 and 2.46 GHz | −3.76 | −3.64 | −3.11 | dBm |
| input 1 dB compression, worse channel | 2.42 GHz | −12.62 | −12.35 | −11.76 | dBm |
| supply power | −30 dBm RF present | | 11.45 | | mW |
| least overlap of adjacent LO phases | at the quad gates | 7.2 | 9.2 | 21.8 | ps |

## Layout

The core cell (rf_gm, quad and if_load) is drawn in the kit's layers with the 120 µm quad and passed the kit's DRC deck and LVS in the CI run on commit 99a31d7, at 147.8 × 110.3 µm, 16,302 µm². Bias, lo_buffer, if_buffer and the quadrature version are not drawn.

![Core layout](core.png)
