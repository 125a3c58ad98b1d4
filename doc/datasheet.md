# hortune datasheet

hortune is a second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver, with a -3 dB corner of 1.00 MHz. A replica gm/C calibration runs once after reset and sets a 5-bit tail-current code, which holds the corner within 5% at the process, supply and temperature at which the calibration ran, anywhere in a supply of 1.62 to 1.98 V and -40 to 85 C. A static pin, narrow, halves the corner to 500 kHz, and the same calibration serves both modes. hortune draws 63 to 67 uA at typical after calibration, and a pin, pd, powers it down to 0.36 uA at typical and keeps the code.

The filter is a biquad of four transconductors (G1 to G4) with two MIM capacitors. A fifth transconductor (G5), on the same tail bias, integrates a 50 mV step onto a replica capacitor for four clock periods, and a StrongARM comparator compares that ramp with vthr. A successive-approximation search in hortune_sar sets the DAC code, from the top bit down, and a half unit of tail current that turns on with done makes the result the code nearest its target. Because the filter and the replica share the bias and the capacitor type, the filter's gm/C follows. With narrow high, a bank equal to each integrating capacitor joins it through a switch at its bottom plate, so gm is unchanged and the corner halves.

You receive hortune as one drawn block, hortune_macro: the analog side, hortune_analog, and the calibration logic, hortune_sar as the stock OpenROAD flow routed it, joined by straight tracks, with every pin at the macro's edge and a LEF.

![hortune_macro](plots/macro_layout.png)

*hortune_macro, 692.6 x 326.7 um. The routed logic (70 x 70 um die) sits at the lower left, below the analog side's left-edge pins, and each of its twelve outputs and inputs toward the analog side (pd, cmp, step, az, rst, cmp_clk, done, code[4:0]) rises on metal2 to one metal3 or metal4 track. Two metal5 risers join the logic's supply stripes to the analog side's vdd and vss tracks. Image from scripts/plot_gds.py of build/layout/hortune_macro.gds.*

![Drawn analog side](plots/analog_layout.png)

*The drawn analog side (hortune_analog, 614 x 291 um). The core fills the right: its MIM array with the banks and a dummy ring at the top, its routing channel, the five transconductors at the bottom and the switches at the bottom right. On the left, under the channel's levels, stand the drivers (eleven kit-cell rows at the far left), the DAC's unit array with its mirror and tail-bias diode, and the comparator, each pin rising to a track. Image from scripts/plot_gds.py of build/layout/hortune_analog.gds.*

| Block | Size | Area |
|---|---|---|
| hortune_macro, analog side and logic | 692.6 x 326.7 um | 229,853 um2 |
| hortune_sar, routed logic (die) | 70 x 70 um | 4,900 um2 |
| hortune_analog, the whole analog side | 613.5 x 291.4 um | 178,792 um2 |
| hortune_core (filter, replica, capacitors, banks) | 438 x 273 um | 119,389 um2 |
| hortune_dac | 111.5 x 63.6 um | 7,101 um2 |
| hortune_comparator | 18.1 x 29.6 um | 534 um2 |
| hortune_driver (one of eleven; a kit tap, inv_1 and inv_2) | 3.22 x 2.72 um | 8.8 um2 |

The areas are the sign-off's figures from the drawn blocks' own configurations; the driver's is its row of kit cells, and the logic's is its die. Magic writes both LEFs (`make build`): build/layout/hortune_macro.lef has clk and rst_n on metal3 and iref, narrow, pd, code[4:0], done, vdd and vss on metal4 on the left edge, and vin, vout, vcm, vcal and vthr on metal4 on the right edge. build/layout/hortune_analog.lef, for a design that places the analog side alone, has the pins that face the logic on its left edge (the drivers' inputs, pd, code[4:0], done, cmp, iref, vdd and vss) and the signal pins on its right edge, on metal2 or metal4.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | input | signal input, DC from vcm - 10 mV to vcm + 20 mV |
| vout | output | filter output, DC at vcm; load window below |
| vcm | reference | common-mode voltage, 0.830 V |
| vcal | reference | calibration step level, vcm - 50 mV (0.780 V) |
| vthr | reference | ramp threshold, 1.176 V |
| iref | input | 10 uA into the pin, within 9 to 11 uA |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset; calibration starts when it is released |
| narrow | input | high selects the 500 kHz corner, low the 1 MHz corner; static |
| pd | input | high powers the filter down and keeps the code and done |
| done | output | high when calibration has finished |
| code[4:0] | output | trim code found by the calibration |
| vdd, vss | supply | 1.62 to 1.98 V |

## References and their accuracy

The calibration sets gm so that G5 integrates (vcm - vcal) over four clock periods onto its capacitor and reaches vthr. The corner therefore depends on the references and the clock as follows.

| Quantity | Effect on f-3dB |
|---|---|
| vcm - vcal (50 mV) | inversely proportional: 1 mV of error moves f-3dB by about 2% |
| vthr - vcm (0.346 V of ramp) | proportional: 1 mV moves f-3dB by about 0.29% |
| clock frequency | proportional, since the integration lasts four clock periods |
| iref | none to first order within 9 to 11 uA; it sets the code range, and the calibration absorbs it |

vcal must therefore be derived from vcm, for example by a resistor divider on the same reference, so that their difference is held to a fraction of a millivolt. The benches drive every reference through 100 ohm.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input amplitude | 100 mVpp for at most -40 dBc THD at 200 kHz (100 kHz with narrow high); see the THD curve for more |
| Input DC level | vcm - 10 mV to vcm + 20 mV |
| Reference current | 9 to 11 uA |
| Load on vout | one hortune_ota input (a w=5 l=5 gate, about 0.084 pF in the model fit) and up to 0.5 pF more; a larger load raises Q (11.1% at ff_1v98_m40 with 1 pF more) |
| Clock | 10 MHz during calibration |

## Calibration sequence

After rst_n rises, the reset is synchronised by two flops, and then each of the five bits takes 11 clock cycles.

| Cycles of a bit | Phase | Replica state |
|---|---|---|
| 1 | reset | the ramp and G5's input are held at vcm, the trial code is applied to the DAC |
| 5 | auto-zero | G5 is in unity feedback, and its offset is stored on Caz |
| 4 | integration | the step (vcal to vcm) drives G5, which charges the replica capacitor |
| 1 | compare | the comparator decides; a ramp above vthr clears the trial bit |

done rises 57.5 clock periods after rst_n rises (5.75 us at 10 MHz). The code then holds, the comparator clock stops and the replica stays in reset. The code does not follow temperature after done, so the corner moves as the chip warms or cools. A new calibration needs a new reset, so after a change of temperature you reset hortune to calibrate it again. During the search the DAC carries 8.5 + code units of tail current, and once done is high 9 + code, so the filter runs on the code nearest the current that the replica asked for.

![Calibration at tt_1v80_27](plots/calibration.png)

*The ramp against the threshold for the five trials at tt_1v80_27, extracted analog side, from the cal bench of the sign-off run.*

## 500 kHz mode

narrow is a static pin. Its inverter drives the gates of two switches that tie the bottom plates of C1b (nine units, equal to C1) and C2b (four units, equal to C2) to vss, so C1 and C2 double and the corner halves. The calibration does not depend on narrow: the replica, vthr and the integration time are shared, so the code found in either mode serves both, and narrow may change after done without a new calibration. With narrow low each bank floats and loads its node only through its bottom plate's parasitic, which the calibrated 1 MHz figures below include.

After power-up with narrow low the floating bottom plates follow their top plates, so raising narrow pulls v1 and vout down by a few hundred millivolts. vout is back within 1 mV of its final level 2.47 to 3.54 us after narrow rises over the five corners, the code does not move, and a 500 kHz tone afterwards reads 0.496 to 0.512 MHz for the corner (mode bench, extracted analog side: tt_1v80_27 from the sign-off run, the other four from `signoff sim signoff/hortune.toml mode --samples 0 --corner ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85`, outside CI). At ff_1v98_m40, where the tails carry the least current, vout slews for about 1 us before it rings in, and its last lobe reaches 1.06 mV at 3.5 us.

| Corner | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|
| Code | 9 | 9 | 25 | 2 | 8 |
| Settling within 1 mV after narrow rises | 2.59 us | 2.77 us | 2.47 us | 3.54 us | 2.49 us |
| Corner from the 500 kHz tone | 0.496 MHz | 0.504 MHz | 0.506 MHz | 0.512 MHz | 0.499 MHz |

Allow 4 us after a change of narrow before you use vout.

![Mode change at tt_1v80_27](plots/mode_change.png)

*vout at tt_1v80_27 as narrow rises 9 us after power-up, after the calibration, and then carries a 20 mVpp tone at 500 kHz from 20 us (extracted analog side, mode bench of the sign-off run).*

## Power-down

pd powers the filter down and keeps the code. With pd high, its driver in the analog side pulls nbias to vss, so every tail turns off, opens the iref pin from the DAC's reference diode by a series switch and holds the diode's gate at vss, so the source that feeds iref stops too, and holds the replica in reset and the comparator's clock low. The logic passes pd through two flops; on the third clock edge after pd rises it parks the search, holds code and done, and stops its own clock at the root. After done its clock is already stopped. rst_n stays asynchronous in power-down.

| Sequence | Behaviour |
|---|---|
| pd rises after done, then falls | code and done hold; the filter runs again on the kept code with no new search |
| pd rises during a search, then falls | the search parks; once pd has passed the two flops after it falls, the search starts again from its first bit |
| rst_n pulses low while pd is high | the logic clears; the search starts when pd falls |
| pd pulse that falls between two clock edges | the logic does not see it; the analog side powers down for the pulse and wakes up as below |

The current with pd high, from vdd and into iref together, and the wake-up below come from `signoff run signoff/hortune_macro.toml`, on the extracted macro with the logic as transistors and the clock running at 10 MHz. The bench feeds iref from a pfet mirror on vdd, so any current that the pin still took would be counted. After pd falls, vout is back within 1 mV of its settled level after 0.62 to 0.94 us, with the code unchanged; allow 2 us before you use vout. The current is still settling in the bench's window; the analog side alone reads 0.03 to 0.15 uA 3.5 us after pd rises.

| Corner | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit |
|---|---|---|---|---|---|---|
| Current with pd high, 0.5 to 1.5 us after pd rises | 0.36 uA | 0.37 uA | 1.53 uA | 0.35 uA | 0.53 uA | at most 1 uA at typical, 5 uA at every corner |
| vout within 1 mV after pd falls | 0.74 us | 0.75 us | 0.62 us | 0.94 us | 0.79 us | at most 10 us |
| Supply current after calibration, logic included | 66.9 uA (code 10) | 59.8 uA | 114.8 uA | 38.9 uA | 62.7 uA | at most 80 uA at typical |

## Characteristics

Each figure comes from `signoff run signoff/hortune.toml`, with the extracted hortune_analog (core, DAC, comparator and drivers, capacitance extracted from the drawn layout) and the logic outside it, unless its source column says otherwise.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Calibrated code | 9 | 9 | 25 | 2 | 8 | | extracted |
| f-3dB after calibration | 0.976 MHz | 0.998 MHz | 1.001 MHz | 1.007 MHz | 0.981 MHz | 0.95 to 1.05 MHz | extracted |
| Gain at 100 kHz | -0.16 dB | -0.19 dB | -0.23 dB | -0.14 dB | -0.15 dB | 0 +/- 1 dB | extracted |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB | at most 1 dB | extracted |
| Q rise over 1/sqrt(2) | -0.3% | -0.7% | -0.9% | 1.0% | 0.3% | at most 10% | extracted |
| THD, 100 mVpp at 200 kHz | -51.8 dBc | -46.0 dBc | -45.2 dBc | -44.8 dBc | -54.0 dBc | at most -40 dBc | extracted |
| THD, 200 mVpp at 200 kHz | -40.1 dBc | -34.3 dBc | -37.4 dBc | -31.5 dBc | -42.8 dBc | -40 dBc (stretch, not met at three corners) | extracted |
| THD, input DC at vcm - 10 mV | -48.0 dBc | -43.5 dBc | -43.5 dBc | -40.9 dBc | -50.9 dBc | at most -40 dBc | extracted |
| THD, input DC at vcm + 20 mV | -51.5 dBc | -42.8 dBc | -48.0 dBc | -41.3 dBc | -53.8 dBc | at most -40 dBc | extracted |
| Output noise, 10 kHz to 1 MHz | 79.5 uVrms | 64.7 uVrms | 85.8 uVrms | 69.6 uVrms | 92.4 uVrms | at most 250 uVrms | extracted |
| Supply to vout, 100 kHz | -35.0 dB | -31.2 dB | -30.7 dB | -36.2 dB | -35.8 dB | | extracted |
| Supply to vout, 1 MHz | -31.8 dB | -28.6 dB | -28.4 dB | -32.5 dB | -32.0 dB | | extracted |
| f-3dB with 0.5 pF more on vout | 0.976 MHz | 0.999 MHz | 1.001 MHz | 1.006 MHz | 0.980 MHz | 0.95 to 1.05 MHz | extracted |
| Q rise with 0.5 pF more on vout | 4.3% | 3.5% | 3.2% | 6.2% | 5.5% | at most 10% | extracted |
| f-3dB, narrow high | 0.496 MHz | 0.504 MHz | 0.507 MHz | 0.512 MHz | 0.499 MHz | 0.475 to 0.525 MHz | extracted |
| Gain at 50 kHz, narrow high | -0.16 dB | -0.19 dB | -0.23 dB | -0.14 dB | -0.16 dB | 0 +/- 1 dB | extracted |
| Peaking, narrow high | 0 dB | 0 dB | 0 dB | 0 dB | 0 dB | at most 1 dB | extracted |
| Q rise over 1/sqrt(2), narrow high | -3.8% | -4.2% | -4.6% | -3.0% | -3.5% | at most 10% | extracted |
| THD, 100 mVpp at 100 kHz, narrow high | -52.0 dBc | -46.2 dBc | -45.7 dBc | -44.9 dBc | -55.2 dBc | at most -40 dBc | extracted |
| Output noise, 10 kHz to 500 kHz, narrow high | 56.6 uVrms | 46.3 uVrms | 61.8 uVrms | 49.2 uVrms | 65.5 uVrms | at most 250 uVrms | extracted |
| f-3dB at iref 9 uA | 0.977 MHz | 0.998 MHz | 0.994 MHz | 0.997 MHz | 0.984 MHz | 0.95 to 1.05 MHz | extracted |
| f-3dB at iref 11 uA | 0.995 MHz | 0.986 MHz | 1.001 MHz | 1.006 MHz | 0.997 MHz | 0.95 to 1.05 MHz | extracted |
| Code at iref 9 and 11 uA | 11, 8 | 11, 7 | 28, 22 | 3, 1 | 10, 7 | 1 to 30 | extracted |
| Supply current after calibration | 63.4 uA | 59.8 uA | 113.7 uA | 38.7 uA | 62.4 uA | at most 80 uA at typical | extracted |
| Calibration time | 57.53 cycles | 57.53 | 57.53 | 57.53 | 57.53 | at most 64 | extracted |
| gm span, code 31 over code 0 | 2.18 | 2.21 | 2.04 | 2.29 | 2.12 | at least 1.9 | extracted DAC |
| Phase margin of G4, worse of codes 0 and 31 | 89.0 deg | 89.0 deg | 89.3 deg | 88.6 deg | 88.8 deg | at least 60 deg | schematic |
| Mirror pole at code 0 | 23.74 MHz | 23.51 MHz | 21.45 MHz | 26.69 MHz | 22.32 MHz | | schematic |

The macro's own sign-off, `signoff run signoff/hortune_macro.toml`, calibrates the extracted hortune_macro with the logic as its 1,564 routed transistors and no cosimulation, then takes f-3dB from .ac on the same netlist with the logic's outputs held at the levels that its calibration left. Its bench feeds iref from a pfet mirror and loads vout with one transconductor input device alone, so its corners differ from the table above by up to 0.5% at the same code. At tt_1v80_27 the ramp ends within a fraction of a code step of the rounding boundary, and the macro finds code 10 where the table's cal bench finds 9.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Calibrated code | 10 | 9 | 25 | 2 | 8 | | extracted macro |
| f-3dB after calibration | 1.003 MHz | 0.993 MHz | 0.997 MHz | 1.006 MHz | 0.980 MHz | 0.95 to 1.05 MHz | extracted macro |
| Calibration time | 57.52 cycles | 57.53 | 57.53 | 57.51 | 57.51 | at most 64 | extracted macro |

| Parameter | Value | Limit | Source |
|---|---|---|---|
| f-3dB over 20 mismatch samples, tt_1v80_27 | 0.941 to 1.024 MHz, sigma 2.34% | 0.93 to 1.07 MHz | extracted |
| f-3dB over 20 mismatch samples, ff_1v98_m40 | 0.910 to 1.090 MHz, sigma 4.60%, samples 8 and 14 under 0.93 MHz and sample 5 over 1.07 MHz (not met, listed) | 0.93 to 1.07 MHz | extracted, `make mc CORNER=ff_1v98_m40` |
| f-3dB over 20 mismatch samples, tt_1v80_27, narrow high | 0.477 to 0.520 MHz, sigma 2.35% | 0.465 to 0.535 MHz (own) | extracted, `make mc NARROW=1` |
| f-3dB over 20 mismatch samples, ss_1v62_85 at iref 9 uA | 0.941 to 1.033 MHz, sigma 2.32%, codes 24 to 31 (six at 31) | 0.93 to 1.07 MHz | extracted, `make mc CORNER=ss_1v62_85 IREF=9u` |
| Comparator offset sigma, 30 samples, tt_1v80_27 | 1.27 mV | at most 2 mV | extracted comparator |
| Output offset sigma before calibration, 20 samples | 2.77 mV | | extracted |
| 1 MHz transient gain against .ac at the same code, tt_1v80_27 | -0.003 dB | +/- 0.087 dB | extracted |
| Settling of vout within 1 mV after narrow rises, tt_1v80_27 | 2.59 us | | extracted |

The noise is from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The supply current is bounded at typical only. At ss_1v62_85 the calibration asks for about twice the typical tail current. With narrow high the Q sits 3 to 5% under 1/sqrt(2), because the gate loads on vout do not double with the banks, so the response rolls off a little early but does not peak. The iref window of 9 to 11 uA keeps a code to spare at both ends at every corner (codes 1 to 28); at ss_1v62_85 and 9 uA six samples of the mismatch set reach code 31 and still read at most 1.033 MHz, so the top of the range is used up there. The supply reaches vout through every mirror of the single-ended filter, so ripple on vdd at 100 kHz appears on vout about 31 to 36 dB down. A load on vout beyond the bench's next stage adds to C2 but not to the replica: it raises Q more than it lowers f0, so 0.5 pF more moves f-3dB by under 0.1% and raises Q by up to 5 points (6.2% at ff_1v98_m40).

![Magnitude response](plots/response.png)

*Magnitude response at the calibrated code at the five corners with narrow low (thick) and high (thin), extracted analog side, .ac of the cal and narrow benches to 10 MHz, against ideal second-order Butterworth responses at 1.00 and 0.50 MHz.*

![Output noise density](plots/noise.png)

*Output noise density at the calibrated code with narrow low (extracted analog side, noise bench).*

![Input DC window](plots/input_window.png)

*THD at 100 mVpp, 200 kHz and gain at 100 kHz against the input's DC level at the two cold corners (extracted analog side, `make input-window`), with the stated window, vcm - 10 mV to vcm + 20 mV, shaded. It leaves 0.9 dB to -40 dBc at ff_1v98_m40.*

![Mismatch sets](plots/mismatch.png)

*f-3dB after calibration over 20 mismatch samples: at tt_1v80_27 (the sign-off run) and ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`) with the 0.93 to 1.07 MHz window, and at tt_1v80_27 with narrow high (`make mc NARROW=1`) with the 0.465 to 0.535 MHz window, extracted analog side. Every set is a draw on the design with the pair of w=5 l=5.*

## Model

The behavioural model, models/hortune_gm.va, is a Verilog-A transconductor for OpenVAF: i = Isat tanh(gm vid / Isat), split into a direct half and a half that passes the mirror pole (pole p, zero 2p), with output resistance ro, input and output capacitances, and white and flicker output current noise. The model bench (benches/run_model.py) fits each card from hortune_ota block runs at code 11 at its corner, places five copies in the biquad with the same MIM capacitors and load, and compares the model's f-3dB with the transistor biquad's at the same code. These figures come from the model bench of `signoff run signoff/hortune.toml`. Code 11 is not the calibrated code at any corner, so the biquad sits away from 1 MHz.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 | Limit | Source |
|---|---|---|---|---|---|---|---|
| Model f-3dB against transistors, code 11 | 0.09% | 0.33% | 0.20% | 0.12% | 0.11% | at most 3% | model and schematic |
| THD at 200 mVpp, 200 kHz | -41.8 dBc | -34.1 dBc | -41.9 dBc | -39.9 dBc | -45.3 dBc | -40 dBc (stretch, not met at two corners) | model |
| Dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude | 60.2 dB | 57.8 dB | 58.6 dB | 61.6 dB | 60.5 dB | at least 50 dB (stretch) | model |
| Q rise from the fitted doublet, code 11 | 4.6% | 4.6% | 4.0% | 5.4% | 4.9% | at most 6% (own row; the specification's 10% for the whole Q rise) | model |
| Q rise from the fitted doublet, calibrated code | 4.6% (9) | 4.6% (9) | 4.2% (25) | 5.6% (2) | 5.0% (8) | at most 6% (target, met) | model, `make model CORNER=... MODEL_CODE=...` |

![THD against amplitude on the model](sweep/thd_amplitude.png)

*THD of the model biquad at 200 kHz against input amplitude, code 11, from `make sweep` (doc/sweep), fitted to the transconductor with the pair of w=5 l=5 and the bias from the extracted DAC.*

At 100 mVpp, the amplitude that the specification holds, THD is at most -44.8 dBc on the extracted analog side at the calibrated code. On the model at code 11 (model bench of the sign-off run), THD reaches -40 dBc at 135 mVpp at ss_1v62_m40 and at 199 to 271 mVpp at the other corners. The model has no headroom limits, so the transistors read lower at 200 mVpp at the cold corners (-34.3 dBc at ss_1v62_m40 and -31.5 dBc at ff_1v98_m40, table above), where the pair runs at the least current of any corner.

## Plots

The plots in doc/plots are written by scripts/plot_datasheet.py from a finished sign-off run, the ff_1v98_m40 and narrow mismatch sets and the input DC sweep, and the layout image by scripts/plot_gds.py, run with $PYTHON_EXE. `make plots` runs both. The THD curve and the long spectra in doc/sweep are written by scripts/model_sweep.py through `make sweep`.
