# hortune datasheet

hortune is a second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver, with a -3 dB corner of 1.00 MHz. A replica gm/C calibration runs once after reset and sets a 5-bit tail-current code, which holds the corner within 5% over process, a supply of 1.62 to 1.98 V and -40 to 85 C. hortune draws 62 uA at typical after calibration.

The filter is a biquad of four transconductors (G1 to G4) with two MIM capacitors. A fifth transconductor (G5), on the same tail bias, integrates a 50 mV step onto a replica capacitor for four clock periods, and a StrongARM comparator compares that ramp with vthr. A successive-approximation search in hortune_sar sets the DAC code, from the top bit down, so that the ramp just stays under vthr. Because the filter and the replica share the bias and the capacitor type, the filter's gm/C follows.

![Drawn filter core](plots/core_layout.png)

*The drawn core (hortune_core, 402 x 263 um): the MIM array with its dummy ring at the top, the routing channel, and the five transconductors with a dummy at each end at the bottom left. Image from scripts/plot_gds.py.*

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | signal input, DC at vcm |
| vout | output | filter output, DC at vcm |
| vcm | reference | common-mode voltage, 0.820 V |
| vcal | reference | calibration step level, vcm - 50 mV (0.770 V) |
| vthr | reference | ramp threshold, 1.183 V |
| iref | input | 10 uA into the pin |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset; calibration starts when it is released |
| done | output | high when calibration has finished |
| code[4:0] | output | trim code found by the calibration |
| vdd, vss | supply | 1.62 to 1.98 V |

## References and their accuracy

The calibration sets gm so that G5 integrates (vcm - vcal) over four clock periods onto its capacitor and reaches vthr. The corner therefore depends on the references and the clock as follows.

| Quantity | Effect on f-3dB |
|---|---|
| vcm - vcal (50 mV) | inversely proportional: 1 mV of error moves f-3dB by about 2% |
| vthr - vcm (about 0.36 V of ramp) | proportional: 1 mV moves f-3dB by about 0.28% |
| clock frequency | proportional, since the integration lasts four clock periods |
| iref | none to first order; it sets the code range, and the calibration absorbs it |

vcal must therefore be derived from vcm, for example by a resistor divider on the same reference, so that their difference is held to a fraction of a millivolt. The benches drive every reference through 100 ohm.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input amplitude | 100 mVpp for at most -40 dBc THD at 200 kHz; see the THD curve for more |
| Load on vout | one hortune_ota input (a w=8 l=8 gate, about 0.22 pF in the model fit), as simulated; a larger load raises Q and was not simulated |
| Clock | 10 MHz during calibration |

## Calibration sequence

After rst_n rises, the reset is synchronised by two flops, and then each of the five bits takes 11 clock cycles.

| Cycles of a bit | Phase | Replica state |
|---|---|---|
| 1 | reset | the ramp and G5's input are held at vcm, the trial code is applied to the DAC |
| 5 | auto-zero | G5 is in unity feedback, and its offset is stored on Caz |
| 4 | integration | the step (vcal to vcm) drives G5, which charges the replica capacitor |
| 1 | compare | the comparator decides; a ramp above vthr clears the trial bit |

done rises 57.5 clock periods after rst_n rises (5.75 us at 10 MHz). The code then holds, the comparator clock stops and the replica stays in reset. A new calibration needs a new reset.

![Calibration at tt_1v80_27](plots/calibration.png)

*The ramp against the threshold for the five trials at tt_1v80_27, extracted core, from the cal bench of the sign-off run.*

## Characteristics

Each figure comes from `signoff run signoff/hortune.toml`, with the extracted core (capacitance extracted from the drawn layout) and the DAC, comparator, drivers and logic from their schematics, unless its source column says otherwise.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Calibrated code | 11 | 11 | 27 | 3 | 10 | | extracted |
| f-3dB after calibration | 0.989 MHz | 1.009 MHz | 1.002 MHz | 1.017 MHz | 1.005 MHz | 0.95 to 1.05 MHz | extracted |
| Gain at 100 kHz | -0.14 dB | -0.17 dB | -0.19 dB | -0.13 dB | -0.14 dB | 0 +/- 1 dB | extracted |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB | at most 1 dB | extracted |
| Q rise over 1/sqrt(2) | 2.6% | 2.3% | 1.9% | 4.9% | 3.8% | at most 10% | extracted |
| THD, 100 mVpp at 200 kHz | -49.9 dBc | -45.3 dBc | -45.9 dBc | -43.9 dBc | -50.4 dBc | at most -40 dBc | extracted |
| Output noise, 10 kHz to 1 MHz | 78.8 uVrms | 63.7 uVrms | 84.4 uVrms | 69.6 uVrms | 92.0 uVrms | at most 250 uVrms | extracted |
| Supply current after calibration | 62.3 uA | 56.8 uA | 108.8 uA | 37.1 uA | 64.0 uA | at most 80 uA at typical | extracted |
| Calibration time | 57.53 cycles | 57.53 | 57.53 | 57.53 | 57.53 | at most 64 | extracted |
| gm span, code 31 over code 0 | 2.19 | 2.22 | 2.07 | 2.28 | 2.12 | at least 1.9 | schematic |
| Phase margin of G4, worse of codes 0 and 31 | 87.0 deg | 87.0 deg | 87.5 deg | 86.4 deg | 86.7 deg | at least 60 deg | schematic |
| Mirror pole at code 0 | 10.99 MHz | 10.02 MHz | 9.77 MHz | 12.49 MHz | 10.57 MHz | | schematic |

| Parameter | Value | Limit | Source |
|---|---|---|---|
| f-3dB over 20 mismatch samples, tt_1v80_27 | 0.936 to 1.058 MHz, sigma 2.77% | 0.93 to 1.07 MHz | extracted |
| f-3dB over 20 mismatch samples, ff_1v98_m40 | 0.954 to 1.105 MHz, sigma 3.77%, one outside | 0.93 to 1.07 MHz (not met) | extracted, `make mc CORNER=ff_1v98_m40` |
| Comparator offset sigma, 30 samples, tt_1v80_27 | 1.34 mV | at most 2 mV | schematic |
| Output offset sigma before calibration, 20 samples | 2.80 mV | | extracted |
| 1 MHz transient gain against .ac at the same code, tt_1v80_27 | -0.003 dB | +/- 0.087 dB | extracted |

The noise is from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The supply current is bounded at typical only. At ss_1v62_85 the calibration asks for about twice the typical tail current. The search keeps the last code whose ramp stays under vthr, so it rounds down by half a code step on average. At ff_1v98_m40, where a code step is 5.3% of gm, that rounding alone spans about 5%, which is why one sample of that mismatch set falls outside.

![Magnitude response](plots/response.png)

*Magnitude response at the calibrated code at the five corners (extracted core, .ac of the cal bench to 10 MHz) against an ideal second-order Butterworth response at 1.00 MHz.*

![Output noise density](plots/noise.png)

*Output noise density at the calibrated code (extracted core, noise bench).*

![Mismatch sets](plots/mismatch.png)

*f-3dB after calibration over 20 mismatch samples at tt_1v80_27 (the sign-off run) and at ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`), extracted core, with the 0.93 to 1.07 MHz window.*

## Model

The behavioural model, models/hortune_gm.va, is a Verilog-A transconductor for OpenVAF: i = Isat tanh(gm vid / Isat), split into a direct half and a half that passes the mirror pole (pole p, zero 2p), with output resistance ro, input and output capacitances, and white and flicker output current noise. The model bench (benches/run_model.py) fits each card from hortune_ota block runs at code 11 at its corner, places five copies in the biquad with the same MIM capacitors and load, and compares the model's f-3dB with the transistor biquad's at the same code. These figures come from the model bench of `signoff run signoff/hortune.toml`. Code 11 is the calibrated code at tt_1v80_27 and ss_1v62_m40 only, so the biquad sits away from 1 MHz at the other corners.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Model f-3dB against transistors, code 11 | 0.52% | 1.21% | 0.70% | 0.63% | 0.60% | at most 3% | model and schematic |
| THD at 200 mVpp, 200 kHz | -39.8 dBc | -32.5 dBc | -40.1 dBc | -38.1 dBc | -43.5 dBc | -40 dBc (stretch, not met at three corners) | model |
| Dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude | 58.9 dB | 56.8 dB | 57.6 dB | 60.4 dB | 59.5 dB | at least 50 dB (stretch) | model |
| Q rise from the mirror pole alone | 8.5% | 8.6% | 7.5% | 9.9% | 9.1% | at most 10% | model |

![THD against amplitude on the model](sweep/thd_amplitude.png)

*THD of the model biquad at 200 kHz against input amplitude, code 11, from `make sweep` (doc/sweep).*

At 100 mVpp, the amplitude that the specification holds, THD is at most -43.9 dBc on the extracted core at the calibrated code. On the model at code 11, THD reaches -40 dBc at 125 mVpp at ss_1v62_m40, where the input pair sits close to triode, and at 180 to 245 mVpp at the other corners.

## Plots

The plots in doc/plots are written by scripts/plot_datasheet.py from a finished sign-off run and the ff_1v98_m40 mismatch set, and the layout image by scripts/plot_gds.py, run with $PYTHON_EXE. `make plots` runs both. The THD curve and the long spectra in doc/sweep are written by scripts/model_sweep.py through `make sweep`.
