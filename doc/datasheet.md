# hortune datasheet

hortune is a second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver, with a -3 dB corner of 1.00 MHz. A replica gm/C calibration runs once after reset and sets a 5-bit tail-current code, which holds the corner within 5% over process, a supply of 1.62 to 1.98 V and -40 to 85 C. A static pin, narrow, halves the corner to 500 kHz, and the same calibration serves both modes. hortune draws 67 uA at typical after calibration.

The filter is a biquad of four transconductors (G1 to G4) with two MIM capacitors. A fifth transconductor (G5), on the same tail bias, integrates a 50 mV step onto a replica capacitor for four clock periods, and a StrongARM comparator compares that ramp with vthr. A successive-approximation search in hortune_sar sets the DAC code, from the top bit down, and a half unit of tail current that turns on with done makes the result the code nearest its target. Because the filter and the replica share the bias and the capacitor type, the filter's gm/C follows. With narrow high, a bank equal to each integrating capacitor joins it through a switch at its bottom plate, so gm is unchanged and the corner halves.

![Drawn analog side](plots/analog_layout.png)

*The drawn analog side (hortune_analog, 619 x 291 um). The core fills the right: its MIM array with the banks and a dummy ring at the top, its routing channel, the five transconductors at the bottom and the switches at the bottom right. On the left, under the channel's levels, stand the drivers (eleven kit-cell rows at the far left), the DAC's unit array with its mirror and tail-bias diode, and the comparator, each pin rising to a track. Image from scripts/plot_gds.py of build/layout/hortune_analog.gds.*

| Block | Size | Area |
|---|---|---|
| hortune_analog, the whole analog side | 619.1 x 291.0 um | 180,130 um2 |
| hortune_core (filter, replica, capacitors, banks) | 443 x 272 um | 120,703 um2 |
| hortune_dac | 111.5 x 63.6 um | 7,101 um2 |
| hortune_comparator | 18.1 x 29.6 um | 534 um2 |
| hortune_driver (one of eleven; a kit tap, inv_1 and inv_2) | 3.22 x 2.72 um | 8.8 um2 |

The areas are the sign-off's figures from the drawn blocks' own configurations; the driver's is its row of kit cells. Magic writes hortune_analog's LEF (`make build`, build/layout/hortune_analog.lef), with the pins that face the logic on the left edge (the drivers' inputs, code[4:0], done, cmp, iref, vdd and vss) and vin, vout, vcm, vcal and vthr on the right edge, all on metal2 or metal4.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | signal input, DC from vcm - 5 mV to vcm + 15 mV |
| vout | output | filter output, DC at vcm |
| vcm | reference | common-mode voltage, 0.820 V |
| vcal | reference | calibration step level, vcm - 50 mV (0.770 V) |
| vthr | reference | ramp threshold, 1.181 V |
| iref | input | 10 uA into the pin, within 9.5 to 10.5 uA |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset; calibration starts when it is released |
| narrow | input | high selects the 500 kHz corner, low the 1 MHz corner; static |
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
| iref | none to first order within 9.5 to 10.5 uA; it sets the code range, and the calibration absorbs it |

vcal must therefore be derived from vcm, for example by a resistor divider on the same reference, so that their difference is held to a fraction of a millivolt. The benches drive every reference through 100 ohm.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input amplitude | 100 mVpp for at most -40 dBc THD at 200 kHz (100 kHz with narrow high); see the THD curve for more |
| Input DC level | vcm - 5 mV to vcm + 15 mV |
| Reference current | 9.5 to 10.5 uA |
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

done rises 57.5 clock periods after rst_n rises (5.75 us at 10 MHz). The code then holds, the comparator clock stops and the replica stays in reset. A new calibration needs a new reset. During the search the DAC carries 8.5 + code units of tail current, and once done is high 9 + code, so the filter runs on the code nearest the current that the replica asked for.

![Calibration at tt_1v80_27](plots/calibration.png)

*The ramp against the threshold for the five trials at tt_1v80_27, extracted analog side, from the cal bench of the sign-off run.*

## 500 kHz mode

narrow is a static pin. Its inverter drives the gates of two switches that tie the bottom plates of C1b (ten units, equal to C1) and C2b (four units, equal to C2) to vss, so C1 and C2 double and the corner halves. The calibration does not depend on narrow: the replica, vthr and the integration time are shared, so the code found in either mode serves both, and narrow may change after done without a new calibration. With narrow low each bank floats and loads its node only through its bottom plate's parasitic, which the calibrated 1 MHz figures below include.

After power-up with narrow low the floating bottom plates follow their top plates, so raising narrow pulls v1 and vout down by a few hundred millivolts. At tt_1v80_27, vout is back within 1 mV of its final level 2.51 us after narrow rises (mode bench of the sign-off run, extracted analog side), the code does not move, and a 500 kHz tone afterwards reads 0.503 MHz for the corner. At the other four corners the same bench settled in 2.48 to 2.99 us in revision 3 (`signoff sim signoff/hortune.toml cal narrow mode` at the five corners with vthr at 1.183 V, extracted core with the DAC, comparator and drivers from their schematics, outside the sign-off); it was not rerun on the drawn analog side. Allow 3 us after a change of narrow before you use vout.

![Mode change at tt_1v80_27](plots/mode_change.png)

*vout at tt_1v80_27 as narrow rises 9 us after power-up, after the calibration, and then carries a 20 mVpp tone at 500 kHz from 20 us (extracted analog side, mode bench of the sign-off run).*

## Characteristics

Each figure comes from `signoff run signoff/hortune.toml`, with the extracted hortune_analog (core, DAC, comparator and drivers, capacitance extracted from the drawn layout) and the logic outside it, unless its source column says otherwise.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Calibrated code | 10 | 9 | 25 | 2 | 9 | | extracted |
| f-3dB after calibration | 1.000 MHz | 1.017 MHz | 0.998 MHz | 1.013 MHz | 0.991 MHz | 0.95 to 1.05 MHz | extracted |
| Gain at 100 kHz | -0.14 dB | -0.17 dB | -0.20 dB | -0.13 dB | -0.14 dB | 0 +/- 1 dB | extracted |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB | at most 1 dB | extracted |
| Q rise over 1/sqrt(2) | 2.4% | 2.1% | 1.9% | 4.6% | 3.5% | at most 10% | extracted |
| THD, 100 mVpp at 200 kHz | -50.3 dBc | -45.4 dBc | -44.7 dBc | -44.3 dBc | -50.6 dBc | at most -40 dBc | extracted |
| THD, input DC at vcm - 5 mV | -48.8 dBc | -44.1 dBc | -43.8 dBc | -42.4 dBc | -49.9 dBc | at most -40 dBc | extracted |
| THD, input DC at vcm + 15 mV | -51.5 dBc | -42.8 dBc | -46.4 dBc | -43.0 dBc | -54.0 dBc | at most -40 dBc | extracted |
| Output noise, 10 kHz to 1 MHz | 77.6 uVrms | 62.8 uVrms | 83.8 uVrms | 68.9 uVrms | 91.5 uVrms | at most 250 uVrms | extracted |
| f-3dB, narrow high | 0.503 MHz | 0.491 MHz | 0.500 MHz | 0.510 MHz | 0.499 MHz | 0.475 to 0.525 MHz | extracted |
| Gain at 50 kHz, narrow high | -0.15 dB | -0.18 dB | -0.20 dB | -0.13 dB | -0.14 dB | 0 +/- 1 dB | extracted |
| Peaking, narrow high | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB | at most 1 dB | extracted |
| Q rise over 1/sqrt(2), narrow high | -4.6% | -5.2% | -5.3% | -3.3% | -4.0% | at most 10% | extracted |
| THD, 100 mVpp at 100 kHz, narrow high | -51.9 dBc | -45.5 dBc | -45.3 dBc | -44.6 dBc | -55.0 dBc | at most -40 dBc | extracted |
| Output noise, 10 kHz to 500 kHz, narrow high | 54.1 uVrms | 44.5 uVrms | 58.9 uVrms | 47.7 uVrms | 63.6 uVrms | at most 250 uVrms | extracted |
| f-3dB at iref 9.5 uA | 1.000 MHz | 0.989 MHz | 0.991 MHz | 1.036 MHz | 0.992 MHz | 0.95 to 1.05 MHz | extracted |
| f-3dB at iref 10.5 uA | 0.997 MHz | 1.013 MHz | 0.994 MHz | 1.043 MHz | 0.986 MHz | 0.95 to 1.05 MHz | extracted |
| Code at iref 9.5 and 10.5 uA | 11, 9 | 9, 8 | 26, 23 | 3, 2 | 10, 8 | 1 to 30 | extracted |
| Supply current after calibration | 66.8 uA | 59.9 uA | 113.7 uA | 38.7 uA | 66.0 uA | at most 80 uA at typical | extracted |
| Calibration time | 57.53 cycles | 57.53 | 57.53 | 57.53 | 57.53 | at most 64 | extracted |
| gm span, code 31 over code 0 | 2.17 | 2.19 | 2.03 | 2.28 | 2.11 | at least 1.9 | extracted DAC |
| Phase margin of G4, worse of codes 0 and 31 | 87.0 deg | 87.0 deg | 87.5 deg | 86.4 deg | 86.7 deg | at least 60 deg | schematic |
| Mirror pole at code 0 | 11.66 MHz | 10.78 MHz | 10.37 MHz | 13.19 MHz | 11.09 MHz | | schematic |

| Parameter | Value | Limit | Source |
|---|---|---|---|
| f-3dB over 20 mismatch samples, tt_1v80_27 | 0.933 to 1.018 MHz, sigma 2.40% | 0.93 to 1.07 MHz | extracted |
| f-3dB over 20 mismatch samples, ff_1v98_m40 | 0.956 to 1.058 MHz, sigma 3.05% | 0.93 to 1.07 MHz | extracted, `make mc CORNER=ff_1v98_m40` |
| f-3dB over 20 mismatch samples, tt_1v80_27, narrow high | 0.469 to 0.512 MHz, sigma 2.45% | 0.465 to 0.535 MHz (own) | extracted, `make mc NARROW=1` |
| f-3dB over 20 mismatch samples, ss_1v62_85 at iref 9.5 uA | 0.949 to 1.036 MHz, sigma 2.18%, codes 24 to 31 | 0.93 to 1.07 MHz | extracted, `make mc CORNER=ss_1v62_85 IREF=9.5u` |
| Comparator offset sigma, 30 samples, tt_1v80_27 | 1.29 mV | at most 2 mV | extracted comparator |
| Output offset sigma before calibration, 20 samples | 2.49 mV | | extracted |
| 1 MHz transient gain against .ac at the same code, tt_1v80_27 | -0.003 dB | +/- 0.087 dB | extracted |
| Settling of vout within 1 mV after narrow rises, tt_1v80_27 | 2.51 us | | extracted |

The noise is from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The supply current is bounded at typical only. At ss_1v62_85 the calibration asks for about twice the typical tail current. With narrow high the Q sits 3 to 5% under 1/sqrt(2), because the gate loads on vout do not double with the banks, so the response rolls off a little early but does not peak. The iref window of 9.5 to 10.5 uA keeps a code to spare at both ends at every corner; at ss_1v62_85 and 9.5 uA one sample of the mismatch set reaches code 31 (still at 1.036 MHz), so the top of the range is used up there.

![Magnitude response](plots/response.png)

*Magnitude response at the calibrated code at the five corners with narrow low (thick) and high (thin), extracted analog side, .ac of the cal and narrow benches to 10 MHz, against ideal second-order Butterworth responses at 1.00 and 0.50 MHz.*

![Output noise density](plots/noise.png)

*Output noise density at the calibrated code with narrow low (extracted analog side, noise bench).*

![Input DC window](plots/input_window.png)

*THD at 100 mVpp, 200 kHz and gain at 100 kHz against the input's DC level at the two worst corners (extracted analog side, `make input-window`). The stated window, vcm - 5 mV to vcm + 15 mV, leaves at least 2 dB to -40 dBc there.*

![Mismatch sets](plots/mismatch.png)

*f-3dB after calibration over 20 mismatch samples: at tt_1v80_27 (the sign-off run) and ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`) with the 0.93 to 1.07 MHz window, and at tt_1v80_27 with narrow high (`make mc NARROW=1`) with the 0.465 to 0.535 MHz window, extracted analog side.*

## Model

The behavioural model, models/hortune_gm.va, is a Verilog-A transconductor for OpenVAF: i = Isat tanh(gm vid / Isat), split into a direct half and a half that passes the mirror pole (pole p, zero 2p), with output resistance ro, input and output capacitances, and white and flicker output current noise. The model bench (benches/run_model.py) fits each card from hortune_ota block runs at code 11 at its corner, places five copies in the biquad with the same MIM capacitors and load, and compares the model's f-3dB with the transistor biquad's at the same code. These figures come from the model bench of `signoff run signoff/hortune.toml`. Code 11 is not the calibrated code at any corner, so the biquad sits away from 1 MHz.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Model f-3dB against transistors, code 11 | 0.45% | 1.13% | 0.66% | 0.55% | 0.52% | at most 3% | model and schematic |
| THD at 200 mVpp, 200 kHz | -41.6 dBc | -34.1 dBc | -41.6 dBc | -39.8 dBc | -45.0 dBc | -40 dBc (stretch, not met at two corners) | model |
| Dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude | 60.1 dB | 58.0 dB | 58.5 dB | 61.5 dB | 60.4 dB | at least 50 dB (stretch) | model |
| Q rise from the mirror pole alone | 8.4% | 8.6% | 7.5% | 9.9% | 9.1% | at most 10% | model |

![THD against amplitude on the model](sweep/thd_amplitude.png)

*THD of the model biquad at 200 kHz against input amplitude, code 11, from `make sweep` (doc/sweep), run when the model's bias came from the DAC's schematic. With the drawn DAC the model's THD at 200 mVpp (table above) moved by 0.3 to 0.4 dB.*

At 100 mVpp, the amplitude that the specification holds, THD is at most -44.3 dBc on the extracted analog side at the calibrated code. On the model at code 11 (`make sweep`, DAC schematic), THD reaches -40 dBc at 135 mVpp at ss_1v62_m40, where the input pair sits close to triode, and at 194 to 261 mVpp at the other corners.

## Plots

The plots in doc/plots are written by scripts/plot_datasheet.py from a finished sign-off run, the ff_1v98_m40 and narrow mismatch sets and the input DC sweep, and the layout image by scripts/plot_gds.py, run with $PYTHON_EXE. `make plots` runs both. The THD curve and the long spectra in doc/sweep are written by scripts/model_sweep.py through `make sweep`.
