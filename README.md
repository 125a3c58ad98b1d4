# hortune

hortune is a self-calibrating second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver. Its -3 dB corner is 1.00 MHz and is held within 5% over process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C) by a replica gm/C calibration that runs once after reset. You supply a 10 uA reference current, a 10 MHz clock and three reference voltages.

The design is a first cut on transistors. Every block is a SPICE subcircuit on the SKY130 kit, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. No block is drawn yet.

## Block diagram

```
              +---------------------- hortune_core ----------------------+
  vin ------->| G1 -> v1 (C1) -> G3 -> vout (C2) ----------------------->|---> vout
              |      ^ G2 <-------------'  ^ G4 (damping)               |
              |                                                          |
  vcm, vcal ->| x --Caz--> G5 -> ramp (Crep) ---------+                  |
  vthr ------>| -> thr (unit capacitor) ------------+ |                  |
              +-------------------------------------|-|------------------+
                       nbias (five tails)            | |
  iref ---> hortune_dac <-- code[4:0]            hortune_comparator
                                ^                      |
                                |                     cmp
  clk, rst_n ---> hortune_sar (d_cosim) --------------+
                  rst az step cmp_clk done code[4:0], each through hortune_driver
```

| Cell | Contents |
|---|---|
| hortune_ota | five-transistor pair: nfet_01v8_lvt input pair, pfet_01v8 mirror, nfet_01v8 tail |
| hortune_biquad | G1 to G4, C1 (five 1.0 pF MIM units), C2 (two units) |
| hortune_replica | G5, Crep, Caz, the thr capacitor and their gates |
| hortune_core | biquad and replica, the block to be drawn |
| hortune_dac | reference diode, base of 9 units, binary segments of 1 to 16 units, tail-bias diode |
| hortune_comparator | StrongARM latch with a NOR SR latch |
| hortune_tgate, hortune_driver | switches and the kit inverters between the logic and the switches |
| hortune_logic | bridges and the d_cosim instance of rtl/hortune_sar.sv |
| hortune_analog, hortune | the analog side with its drivers, and the top level with the logic |

## Pins and references

| Pin | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | DC at vcm, 100 mVpp |
| vout | output | DC at vcm, at most one transconductor input of load (about 50 fF) |
| vcm | reference | 0.900 V |
| vcal | reference | vcm - 50 mV; 1 mV of error moves f-3dB by about 2% |
| vthr | reference | 1.275 V, a design constant |
| iref | input | 10 uA into the pin |
| clk | input | 10 MHz |
| rst_n | input | low resets; calibration starts on release |
| done, code[4:0] | output | calibration finished, trim code |

After rst_n rises, the logic tries each bit of the code from the top down. A bit takes 11 clock cycles: reset of the replica with the trial code on the DAC, 5 cycles of auto-zero, 4 cycles of integration of the 50 mV step, and one compare cycle. done rises 57.5 clock periods after the release. The code then holds, the comparator clock stops and the replica stays in reset.

## Results

The figures below come from the schematic, with estimated wire loads and no layout. Each comes from the run named in its row: `signoff run signoff/hortune.toml`, which runs every bench at the five corners of signoff/hortune.limits.toml and the mismatch rows at tt_1v80_27.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| f-3dB after calibration | 0.95 to 1.05 MHz | 1.004 to 1.030 MHz | all five | cal |
| f-3dB, 20 mismatch samples | 0.93 to 1.07 MHz | 0.851 to 1.084 MHz, 3 of 20 outside (not met) (not met) | tt_1v80_27 | cal |
| calibration time | at most 64 cycles | 57.53 | all five | cal |
| THD, 100 mVpp at 200 kHz | at most -40 dBc | -42.9 dBc | ff_1v98_m40 | thd |
| output noise, 10 kHz to 1 MHz | at most 250 uVrms | 131.8 uVrms | ff_1v98_85 | noise |
| gain at 100 kHz | 0 +/- 1 dB | -0.25 to -0.15 dB | all five | cal |
| peaking | at most 1 dB | 0 dB | all five | cal |
| supply current | at most 80 uA | 37.9 uA | tt_1v80_27 | cal |
| Q rise over 1/sqrt(2) | at most 10% | -1.9 to +1.5% | all five | cal |
| gm span, code 31 over code 0 | at least 1.9 | 2.11 to 2.28 | all five | dac |
| comparator offset sigma, 30 samples | at most 2 mV | 1.37 mV | tt_1v80_27 | comparator |
| phase margin of G4 | at least 60 deg | 88.2 to 89.1 deg | all five | ota |
| mirror pole (reported) | | 22.6 to 31.8 MHz | all five | ota |
| output offset sigma before calibration (reported) | | 5.28 mV | tt_1v80_27 | cal |
| code for a forced comparator pattern, minus the expected code | 0 | 0 | all five | cosim |
| 1 MHz transient gain minus .ac gain | +/- 0.087 dB | -0.003 dB | tt_1v80_27 | tone |
| replica start level, move over the last half cycle of auto-zero | +/- 0.1 mV | -0.039 to +0.012 mV | all five | replica |

The noise is an estimate from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The THD and noise of the drawn core, the model rows, the logic's own bench and flow, and the planted faults are not built yet. signoff/pending lists each of them with its reason, together with the mismatch row that is not met.

The same run gives, at each corner:

| Corner | Code | f-3dB | THD | Noise | Supply current |
|---|---|---|---|---|---|
| tt_1v80_27 | 10 | 1.010 MHz | -49.3 dBc | 112.0 uVrms | 37.9 uA |
| ss_1v62_m40 | 10 | 1.021 MHz | -44.2 dBc | 91.1 uVrms | 34.7 uA |
| ss_1v62_85 | 24 | 1.016 MHz | -51.0 dBc | 122.8 uVrms | 61.8 uA |
| ff_1v98_m40 | 2 | 1.030 MHz | -42.9 dBc | 97.8 uVrms | 24.2 uA |
| ff_1v98_85 | 8 | 1.004 MHz | -51.7 dBc | 131.8 uVrms | 37.5 uA |

The whole run took 183 s on 8 cores, before the replica row was added. Its five short runs add a few seconds.

## Getting started

You need the tools of this machine (ngspice 45, Verilator, the SKY130 kit in $PDK_ROOT) and the sign-off command `signoff`, which the project uses and does not contain. Two commands do all the set-up:

```
make setup typ      # install the Python packages, build the logic, run the typical corner
make setup check    # the same set-up, then the tests and the whole sign-off
```

`make typ` prints the trim code, the -3 dB frequency and the THD at tt_1v80_27. `make corners CORNER=ss_1v62_m40` runs every bench at one corner, and `make mc` runs the mismatch set. `make test` runs the tests of the measurement code alone.

Only SIGNOFF PASS, the last line of `signoff run`, means signed off. While rows stay open in signoff/pending, the run ends in SIGNOFF OPEN.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| cal | benches/run_filter.py: calibration transient, then .ac with the drivers' inputs tied to the found code | code, f3db_mhz, cycles, gain_100k_db, peaking_db, q_rise_pct, idd_ua, offset_mv |
| thd | calibration, then a 200 kHz, 100 mVpp transient at the found code | thd_dbc |
| noise | calibration, then .noise at the found code | noise_uvrms |
| tone | calibration, then a 1 MHz sine against .ac at the found code | error_db |
| ota | G4 loaded as in the biquad, loop broken for AC | pm_deg, gain_db, mirror_pole_mhz |
| dac | gm of one transconductor at codes 0, 1, 10, 11, 12, 30 and 31 | gm_span, step_low_pct, step_mid_pct, step_high_pct |
| comparator | slow ramp on the real ramp capacitor, thr floating on its own | offset_mv, kick_mv, kick_shift_mv, idd_ua |
| cosim | the logic with a forced comparator pattern | code_error, cycles, idd_driver_na |
| replica | one bit of the sequence at a fixed code | ramp_height_mv, ramp_ratio, start_level_mv, az_residue_mv |

The measurement code is the Python package `measure` (rawfile reader, THD, integrated noise, response figures, worst-corner pick), with its tests under tests/.

## Documents

doc/design_review.rst holds the findings of the plan's review and the run that covers each. doc/failures.md keeps each design failure with its cause and fix.

The sizing of the transconductor follows *Analysis and Design of MOS Differential Amplifier* (technical report, October 2016), section Design of Differential Amplifier: tail current from gm and slew, output resistance from gain, mirror W/L from the upper common-mode limit and tail W/L from the lower one. The mirror pole follows its section Frequency Response.
