# orrinjectmixer datasheet

## Function

orrinjectmixer is a double-balanced active downconversion mixer for a 2.4 GHz CW and FMCW radar receiver on IHP SG13G2. It takes the RF input from the LNA and the LO at 2.40 GHz, and it delivers a differential IF to the baseband filter. Its IF load uses dynamic current injection. A cross-coupled PMOS pair supplies a third of the current that the switching quad draws, so the rppd load resistor can be large at a small DC drop, and diode-connected NMOS limiters keep the pair from latching.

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
| if_p, if_n | out | DC 0.26 to 0.45 V, 0.37 V at tt | into 10 kΩ ∥ 1 pF differential, the baseband filter |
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

The figures below come from one run of `bash .ci/run` on a clean clone of commit 21aed01 unless a row names another run. Typical is tt at 1.20 V and 27 °C. Minimum and maximum are taken over the four sign-off corners, tt, ss_cold (1.14 V, −20 °C, wcs resistors and capacitors), ss_hot (1.14 V, 85 °C, wcs) and ff_cold (1.26 V, −20 °C, bcs). A figure marked extracted comes from the drawn and extracted core, with bias, lo_buffer and if_buffer as schematics with junction areas and estimated wire loads. A figure marked model comes from the Verilog-A model with its parameters fitted at the corner, and one marked estimate from .noise with the quad frozen.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| conversion gain | −30 dBm at 2.42 GHz, 20 MHz IF | 8.42 | 8.73 | 8.74 | dB | extracted |
| IF line over every other line | −30 dBm, 1 to 200 MHz | 73.8 | 75.4 | 80.1 | dB | extracted |
| IIP3, worse side | two tones at 2.44 and 2.46 GHz, −27 dBm each | +0.76 | +2.59 | +4.05 | dBm | extracted |
| input 1 dB compression | 2.42 GHz | −10.12 | −8.78 | −8.11 | dBm | extracted |
| supply power | LO running, no RF | | 5.83 | | mW | extracted |
| loop gain of the injection pair | broken loop at 1 kHz, largest of three quad states | 0.157 | 0.206 | 0.212 | | extracted |
| bias settling | after a 10 µs supply ramp, to 1% | | 0.02 | 0.02 | µs | extracted |
| LO-to-IF feedthrough | worst of 20 mismatch seeds, no RF | | −55.4 | | dBc | extracted |
| least VDS − VDSAT | −14 dBm, transconductors and conducting quad device | 32.5 | 83.4 | 83.4 | mV | extracted |
| IF DC shift after a blocker | 100 ns after a −14 dBm burst | | 0.000 | 0.000 | mV | extracted |
| IF bandwidth | 3 dB below the 20 MHz gain | | 141 | | MHz | extracted, `make curves` on commit 6f8e2df |
| DSB noise figure | 20 MHz IF | | 13.2 | | dB | estimate |
| 1/f corner of the IF path | device noise at the output twice its 20 MHz value | | 721 | | kHz | estimate |
| RF input, each side to vss | 2.42 GHz | 4.58 ∥ 48.9 | 5.01 ∥ 49.8 | 5.48 ∥ 50.9 | kΩ ∥ fF | extracted, fitted for the model |
| LO input, each side to vss | 2.40 GHz | 4.72 ∥ 13.8 | 5.53 ∥ 17.1 | 9.06 ∥ 19.9 | kΩ ∥ fF | schematic, fitted for the model |
| IF output resistance, each side | | 158 | 177 | 212 | Ω | schematic, fitted for the model |
| model gain error | model CG against transistor CG | 0.147 | 0.165 | 0.166 | dB | model |

Each minimum and maximum of an impedance column is taken element by element, so a pair such as 4.58 ∥ 48.9 was not seen together at one corner. The saturation margin is least at ss_hot, where the conducting quad device keeps 32.5 mV. The IIP3 bench refuses a figure whose IM3 slope lies outside 2.6 to 3.4 or whose products stand less than 20 dB above the single tone's leak, and the slopes at the four corners were 2.98 to 3.20.

## Untrimmed IF offset

The mixer has no trim. Over the 20 fixed mismatch seeds of the feedthrough bench at tt in the run above, the differential output offset had a mean of +0.62 mV, a sigma of 4.46 mV and a worst seed of +7.16 mV. Of that, the IF nodes x and y carry a sigma of 1.68 mV and a worst seed of −3.88 mV, so the followers contribute most of the output offset.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis. The noise bench freezes the quad once switched and once at its crossing, reads the noise made after the quad at the IF output and the noise made ahead of it at the transconductor drains at 2.42 GHz, and weights the two states by the time the LO spends in each. Noise ahead of the quad is taken as white, since commutation moves the transconductors' flicker noise to the LO harmonics. The double-sideband NF against IF frequency at tt, from the run above, is:

| IF frequency | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 20 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| DSB NF estimate (dB) | 41.4 | 31.5 | 22.0 | 15.3 | 13.4 | 13.2 | 12.8 |

FMCW beat tones lie at kilohertz to megahertz, so the 1/f corner of the IF path matters here even though the specification's NF is at 20 MHz. The corner is where the device noise at the output reaches twice its 20 MHz value, 721 kHz at tt. At 100 kHz the followers and their sinks carry 62% of the device noise, the injectors 18%, the quad at its crossing 10% and the RB resistors 5%.

The followers sit directly on the IF, so they were lengthened. At 108/0.5 µm with 216/0.5 µm sinks the corner fell to 294 kHz and the NF at 100 kHz from 22.0 to 18.6 dB, with the injectors then setting the corner, in `signoff sim` runs of the noise bench at tt on commit 218d6a0. The output offset sigma fell from 4.46 to 1.75 mV in a run of the feedthrough bench on commit 5ba4ef0. That design moved the IM3 slope at ss_cold to 3.455, outside the iip3 bench's window, so the locked iip3 row lost its figure, and it was not kept. doc/failures.md records the three follower designs that were run. The injectors and the quad lie in the drawn core, where a lower flicker noise needs larger gate areas, a new layout and a new IF pole.

## Curves

`make curves` ran these transistor sweeps at tt with the extracted core on commit 6f8e2df, whose circuit this release keeps, and doc/plots.py drew them from the CSV files under runs/curves/.

![Gain against IF frequency](gain_vs_if.png)

The gain stays within 3 dB of its 20 MHz value up to 141 MHz.

![Gain against input power](gain_vs_pin.png)

The input 1 dB compression point of this sweep is −8.78 dBm, as the p1db row gives at tt.

![IM3 against input power](im3_vs_pin.png)

Lines of slope 1 and 3 fitted at and below −28 dBm per tone meet at an IIP3 of +2.82 dBm on the worse side. The iip3 row's +2.59 dBm takes the products at −27 dBm alone.

## Transmitter leakage

Leakage at exactly the LO frequency converts to an IF DC that uses the same headroom as the wanted signal, in proportion to the cosine of its phase against the LO less about 100°. `make records` fitted the model at tt and ran 25 records of a −30 dBm FMCW beat tone at 2 MHz, with the leakage swept from −30 to −5 dBm at four lags behind the LO, on commit 21aed01. The SFDR is the beat tone over the largest other line from 1 to 200 MHz, taken from runs/records/sfdr.csv.

![Beat-tone SFDR against leakage power](sfdr.png)

Without leakage the SFDR is 76.1 dB. With leakage the second harmonic of the beat sets it, and it falls by about 1 dB for each dB of leakage. At a lag of 90°, where the IF DC is largest, it is 59.6 dB at −30 dBm and 40.3 dB at −15 dBm. At −5 dBm and 90° the IF DC reaches −496 mV and the beat's gain falls by 10 dB. These figures come from the model. doc/leakage.md compares the model with the transistors at −25 to −15 dBm, where the desensitisation agrees within 0.24 dB and the IF DC within 2%.

## Model

model/mixer.va is a Verilog-A model of the mixer for system simulation, compiled by `make model` with OpenVAF. Its ports are rf_p, rf_n, lo_p, lo_n, if_p, if_n and vss. The model bench fits its parameters at each corner from runs of the blocks, and the README's Model section lists them. In the run above the model's conversion gain lay within 0.17 dB of the transistors' at every corner. At tt its IIP3 was +2.49 dBm against +2.59 dBm and its input P1dB −8.54 dBm against −8.78 dBm.

## Stretch rows

The specification's two stretch rows gate nothing and are reported here as they stand.

| row | limit | figure at tt | state |
|---|---|---|---|
| gain over a resistive-load version of equal current and sizes, schematic | ≥ 6 dB | 4.00 dB | unmet |
| DSB noise figure at 20 MHz, an estimate | ≤ 15 dB | 13.2 dB | met |

The resistive comparison would need the transconductors near gm/ID 4.4 to reach 6 dB, and their VDSAT would not fit the 1.14 V supply.

## Quadrature version

An I/Q version gives two IF outputs from one RF input. One transconductor pair feeds two quads, each with its own IF load and followers, and a polyphase network, limiters and NAND gates make four 25% LO phases at 2.4 GHz. Its ports are those of the mixer with if_i_p, if_i_n, if_q_p and if_q_n in place of if_p and if_n, and the Q output lags I by 90° for an RF above the LO. Its blocks are schematics, with the figures below from signoff/quadrature.toml in the run above.

| parameter | condition | min | typ | max | unit |
|---|---|---|---|---|---|
| conversion gain, each channel | −30 dBm at 2.42 GHz, 20 MHz IF | 8.25 | 8.69 | 8.84 | dB |
| I/Q gain error | | 0.001 | 0.001 | 0.236 | dB |
| I/Q phase error, from 90° | | 0.020 | 0.020 | 0.221 | ° |
| IIP3, worse channel and side | two tones at 2.44 and 2.46 GHz, −25 dBm each | +0.66 | +2.74 | +4.36 | dBm |
| input 1 dB compression, worse channel | 2.42 GHz | −9.84 | −8.13 | −7.39 | dBm |
| supply power | −30 dBm RF present | | 11.27 | | mW |
| least overlap of adjacent LO phases | at the quad gates | 7.3 | 9.7 | 22.2 | ps |

## Layout

The core cell (rf_gm, quad and if_load) is drawn in the kit's layers and passes the kit's DRC deck and LVS in the run above. It measures 117.2 × 110.3 µm, 12,927 µm². Bias, lo_buffer, if_buffer and the quadrature version are not drawn.

![Core layout](core.png)
