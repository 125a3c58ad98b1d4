# hortune

hortune is a self-calibrating second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver. Its -3 dB corner is 1.00 MHz and is held within 5% over process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C) by a replica gm/C calibration that runs once after reset. You supply a 10 uA reference current, a 10 MHz clock and three reference voltages.

Every block is a hand-written SPICE subcircuit on the SKY130 kit, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. The filter core (the four filter transconductors, the replica integrator and every capacitor) is drawn in Magic from the kit's device generators and extracted; the DAC, the comparator, the drivers and the logic are simulated from their schematics. A Verilog-A model of the transconductor, fitted at each corner from block runs, carries the records too long for CI. The logic has its own self-checking testbench and goes through the kit's stock OpenROAD flow.

doc/datasheet.md is the user's guide: pins, references and their accuracy, the calibration sequence, and the characteristics per corner with plots.

## Block diagram

```
              +---------------------- hortune_core ----------------------+
  vin ------->| G1 -> v1 (C1) -> G3 -> vout (C2) ----------------------->|---> vout
              |      ^ G2 <-------------'  ^ G4 (damping)               |
              |                                                          |
  vcm, vcal ->| x --Caz--> G5 -> ramp (Crep) ---------+                  |
  vthr ------>| -> thr (two units) -----------------+ |                  |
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
| hortune_ota | five-transistor pair: nfet_01v8_lvt input pair w=8 l=8, pfet_01v8 mirror w=24 l=2, nfet_01v8 tail w=128 l=2 |
| hortune_biquad | G1 to G4, C1 (ten cap_mim_m3_1 units of 22.2 x 22.2 um, about 1.0 pF each), C2 (four units) |
| hortune_replica | G5, Crep (two units), Caz (four), the thr capacitor (two) and their switches |
| hortune_core | biquad and replica, drawn in layout/hortune_core.tcl |
| hortune_dac | reference diode of 37 units, base of 9 units, binary segments of 1 to 16 units (units w=1 l=4), 2:1 pfet copy into a tail-bias diode the size of a tail |
| hortune_comparator | StrongARM latch with a NOR SR latch |
| hortune_tgate, hortune_driver | switches and the kit inverters between the logic and the switches |
| hortune_logic | bridges and the d_cosim instance of rtl/hortune_sar.sv |
| hortune_analog, hortune | the analog side with its drivers, and the top level with the logic |

## Pins and references

| Pin | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | DC at vcm, 100 mVpp |
| vout | output | DC at vcm, at most one hortune_ota input of load (a w=8 l=8 gate), as in the benches |
| vcm | reference | 0.820 V |
| vcal | reference | vcm - 50 mV; 1 mV of error moves f-3dB by about 2% |
| vthr | reference | 1.183 V, a design constant |
| iref | input | 10 uA into the pin |
| clk | input | 10 MHz |
| rst_n | input | low resets; calibration starts on release |
| done, code[4:0] | output | calibration finished, trim code |

After rst_n rises, the logic tries each bit of the code from the top down. A bit takes 11 clock cycles: reset of the replica with the trial code on the DAC, 5 cycles of auto-zero, 4 cycles of integration of the 50 mV step, and one compare cycle. done rises 57.5 clock periods after the release. The code then holds, the comparator clock stops and the replica stays in reset.

## Results

Unless a row says otherwise, every figure below comes from one run, `signoff run signoff/hortune.toml` (its folder is build/signoff/hortune), which runs every bench at the five corners of signoff/hortune.limits.toml and the mismatch rows at tt_1v80_27. The cal, thd, noise and tone benches simulate the extracted core (hortune_core, capacitance extracted by Magic from the drawn layout) with the DAC, comparator, drivers and logic from their schematics; the sign-off tool labels these figures "on the schematic", since the bench also holds blocks that are not drawn. The ota, dac, comparator, cosim and replica benches are schematic only.

| Row | Limit | Result | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| f-3dB after calibration, typical corner (function_typ) | 0.95 to 1.05 MHz | 0.989 MHz | tt_1v80_27 | cal | extracted core |
| f-3dB after calibration | 0.95 to 1.05 MHz | 0.989 to 1.017 MHz | all five | cal | extracted core |
| f-3dB, 20 mismatch samples | 0.93 to 1.07 MHz | 0.936 to 1.058 MHz (sigma 2.77%), all inside | tt_1v80_27 | cal | extracted core |
| calibration time | at most 64 cycles | 57.53 | all five | cal | extracted core |
| THD, 100 mVpp at 200 kHz | at most -40 dBc | -43.9 dBc | ff_1v98_m40 | thd | extracted core |
| output noise, 10 kHz to 1 MHz | at most 250 uVrms | 92.0 uVrms | ff_1v98_85 | noise | extracted core |
| gain at 100 kHz | 0 +/- 1 dB | -0.19 to -0.13 dB | all five | cal | extracted core |
| peaking | at most 1 dB | 0 dB | all five | cal | extracted core |
| supply current | at most 80 uA at typical | 62.3 uA | tt_1v80_27 | cal | extracted core |
| Q rise over 1/sqrt(2) | at most 10% | 1.9 to 4.9% | all five | cal | extracted core |
| gm span, code 31 over code 0 | at least 1.9 | 2.07 to 2.28 | all five | dac | schematic |
| comparator offset sigma, 30 samples | at most 2 mV | 1.34 mV | tt_1v80_27 | comparator | schematic |
| phase margin of G4, worse of codes 0 and 31 | at least 60 deg | 86.4 to 87.5 deg | all five | ota | schematic |
| mirror pole at code 0 (reported) | | 9.77 to 12.49 MHz | all five | ota | schematic |
| output offset sigma before calibration (reported) | | 2.80 mV | tt_1v80_27 | cal | extracted core |
| code for a forced comparator pattern, minus the expected code | 0 | 0 | all five | cosim | schematic |
| 1 MHz transient gain minus .ac gain | +/- 0.087 dB | -0.003 dB | tt_1v80_27 | tone | extracted core |
| replica start level, move over the last half cycle of auto-zero | +/- 0.1 mV | -0.020 to +0.007 mV | all five | replica | schematic |
| core f-3dB over replica ramp slope | 1.041 to 1.149 MHz/(V/us) | 1.062 to 1.126 | all five | core, in `signoff run signoff/hortune_core.toml` | extracted core |
| model f-3dB against the transistor biquad, code 11 | at most 3% | 0.52 to 1.21% | all five | model | model and schematic |
| Q rise from the mirror pole alone, code 11 (own row) | at most 10% | 7.5 to 9.9% | all five | model | model |
| THD at 200 mVpp, 200 kHz (stretch) | at most -40 dBc | -43.5 to -32.5 dBc, three corners not met | all five | model | model |
| dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude (stretch) | at least 50 dB | 56.8 to 60.4 dB | all five | model | model |
| self-checking logic testbench, failures | 0 | 0 (32 target codes, 288 searches) | none | logic | RTL, Icarus |
| unknown or high-impedance outputs from the first clock edge in reset | 0 | 0 (818 checks) | none | logic | RTL, Icarus |
| routing and antenna violations | 0 | 0 | none | flow | routed, ORFS sky130hd |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.647 ns (hold) | ss_n40C_1v60 | flow | routed, ORFS sky130hd |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.159 ns (hold) | ff_n40C_1v95 | flow | routed, ORFS sky130hd |

The noise is an estimate from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The model bench runs at code 11, the calibrated code at tt_1v80_27 and ss_1v62_m40 only. The run ends in SIGNOFF PASS, and `signoff run signoff/hortune_core.toml` does too. What stays open is listed at the end of this page and in signoff/pending.

The same run gives, at each corner (extracted core):

| Corner | Code | f-3dB | THD | Noise | Supply current | Q rise |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 11 | 0.989 MHz | -49.9 dBc | 78.8 uVrms | 62.3 uA | 2.6% |
| ss_1v62_m40 | 11 | 1.009 MHz | -45.3 dBc | 63.7 uVrms | 56.8 uA | 2.3% |
| ss_1v62_85 | 27 | 1.002 MHz | -45.9 dBc | 84.4 uVrms | 108.8 uA | 1.9% |
| ff_1v98_m40 | 3 | 1.017 MHz | -43.9 dBc | 69.6 uVrms | 37.1 uA | 4.9% |
| ff_1v98_85 | 10 | 1.005 MHz | -50.4 dBc | 92.0 uVrms | 64.0 uA | 3.8% |

The supply current is bounded at typical only; at ss_1v62_85 the calibration asks for twice the typical tail current. The spec step of that run took 233 s on 8 cores, with the model, logic and flow benches, and the whole of `.ci/run` on a clean clone took about 4.5 minutes.

### Mismatch

| Set | Run | f-3dB over 20 samples | Sigma | Mean | Outside 0.93 to 1.07 MHz |
|---|---|---|---|---|---|
| tt_1v80_27 (the row) | `signoff run signoff/hortune.toml` | 0.936 to 1.058 MHz | 2.77% | 0.982 MHz | none: met |
| ff_1v98_m40, outside CI | `make mc CORNER=ff_1v98_m40` | 0.954 to 1.105 MHz | 3.77% | 1.008 MHz | sample 13 (code 4, 1.105 MHz): not met |

Both sets are the extracted core with the same fixed seeds. The search keeps the last code whose ramp stays under thr, so it rounds down by half a code step on average; at ff_1v98_m40 the calibrated codes are 2 to 4, where one step is 5.3% of gm (dac bench), and rounding alone spans about 5%. The ff_1v98_m40 set stays listed in signoff/pending as mismatch_ff. The attempts that brought the row from 5.3% to 2.8% are in doc/failures.md.

### Mirror pole margin

The doublet of each transconductor's mirror (pole p, zero 2p) adds excess phase to each integrator and raises Q. The model bench measures that share alone: the model biquad's Q with the fitted p against the same biquad with p 1000 times higher. At code 11 the sign-off run reads, and at each corner's calibrated code `make model CORNER=... MODEL_CODE=...` reads (outside CI, schematic biquad without the core's wiring):

| Corner | Code 11: pole, Q rise | Calibrated code | Biquad f-3dB there | Pole there | Q rise from the pole alone | Margin to 10% |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 12.91 MHz, 8.5% | 11 | 1.053 MHz | 12.91 MHz | 8.5% | 1.5 points |
| ss_1v62_m40 | 12.94 MHz, 8.6% | 11 | 1.073 MHz | 12.94 MHz | 8.6% | 1.4 points |
| ss_1v62_85 | 11.41 MHz, 7.5% | 27 | 1.072 MHz | 14.38 MHz | 7.8% | 2.2 points |
| ff_1v98_m40 | 15.09 MHz, 9.9% | 3 | 1.081 MHz | 10.93 MHz | 10.1% | none at 1.081 MHz; about 0.5 points at the calibrated 1.017 MHz |
| ff_1v98_85 | 12.37 MHz, 9.1% | 10 | 1.076 MHz | 12.09 MHz | 9.1% | 0.9 points |

The share follows f0/p closely, about 1.03 f0/p at every corner, against the 0.71 f0/p of the first-order estimate 2 Q f0/(2p). The model's biquad has no layout wiring, so it sits 6 to 8% above the extracted core's 1 MHz at the calibrated code. Scaled to the extracted core's 1.017 MHz, the lowest-current corner, ff_1v98_m40 at code 3, reads about 9.5%: the margin there is about half a point, and it is listed in signoff/pending. The whole biquad's Q rise over 1/sqrt(2), which also holds the finite gain that lowers Q, reads 1.9 to 4.9% on the extracted core.

### Range crossings, outside CI

`make crossings` adds four corners to a copy of the configuration (build/crossings/hortune.toml) and runs the ota, dac, comparator, replica and cosim benches and the calibrated cal and thd benches at each (extracted core, run into build/crossings). The run exits 1, because `signoff sim` holds the supply-current row at every corner it runs, while the specification bounds it at typical only: that is the only miss.

| Crossing | Code | f-3dB | THD | Q rise | Supply | gm span | PM, worse code | Mirror pole, code 0 | Ramp ratio | Comparator offset | Cosim code error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xss_1v62_m40_typ (ss, 1.62 V, -40 C, passives typical) | 7 | 0.975 MHz | -43.8 dBc | 3.9% | 43.6 uA | 2.25 | 86.9 deg | 10.00 MHz | 0.876 | -0.07 mV | 0 |
| xff_1v62_85_low (ff, 1.62 V, 85 C, res and cap low) | 11 | 1.012 MHz | -50.7 dBc | 4.2% | 65.1 uA | 2.11 | 86.7 deg | 9.73 MHz | 0.991 | 0.10 mV | 0 |
| xff_1v62_85_high (ff, 1.62 V, 85 C, res and cap high) | 22 | 0.990 MHz | -51.0 dBc | 1.2% | 100.3 uA | 2.11 | 87.5 deg | 9.76 MHz | 0.796 | 0.07 mV | 0 |
| xss_1v98_m40_low (ss, 1.98 V, -40 C, res and cap low) | 4 | 1.023 MHz | -44.2 dBc | 5.0% | 38.7 uA | 2.25 | 86.4 deg | 12.41 MHz | 0.981 | 0.07 mV | 0 |

Every crossing calibrates inside 0.95 to 1.05 MHz and meets every row that these benches print, apart from the supply current above. The noise and tone benches and the mismatch sets were not run at the crossings. The comparator offset here is the nominal one, without mismatch.

### The drawn core

`make layout` draws hortune_core with layout/hortune_core.tcl (Magic, the kit's device generators, one script that places and routes), then runs `signoff run signoff/hortune_core.toml`: DRC, netgen LVS, extraction of capacitance, and the core bench on the extracted netlist at the five corners. The five transconductors stand side by side in one orientation with dummies at the ends; each input pair (four fingers) and each mirror (four fingers) is interdigitated ABBA. Every MIM unit of C1, C2, Crep, Caz and the thr capacitor sits in one 7 by 4 array with a ring of dummy units, so that Crep sees the surroundings of a filter unit; six spare slots are drawn as units tied to vss.

| Check | Result |
|---|---|
| DRC (Magic, the kit's rules) | 0 errors; antenna and density rules are not run |
| LVS (netgen) | match |
| Area | 105,760 um2 (402 x 263 um) |
| corner_to_slope (core bench, extracted) | 1.088 tt_1v80_27, 1.081 ss_1v62_m40, 1.062 ss_1v62_85, 1.126 ff_1v98_m40, 1.098 ff_1v98_85 |
| corner_to_slope (same bench on the schematic, `signoff sim` of a copy of signoff/hortune_core.toml without the layout key, outside the sign-off) | 1.044, 1.040, 1.025, 1.073, 1.050 |

The row's limits are the extracted envelope widened by 2% on each side; it guards the ratio that the layout's parasitics disturb, since the calibration sets the replica's slope and the filter follows through that ratio.

Extracted wiring against the schematic's former estimates, summed from the coupling capacitors of the extracted netlist that `signoff run signoff/hortune_core.toml` writes (build/signoff/hortune_core/netlists/hortune_core.spice), total to every other net; the estimates were removed from the drawn blocks:

| Net | Schematic estimate | Extracted | Of which to vss |
|---|---|---|---|
| v1 | 30 fF | 575 fF (5.8% of C1) | 544 fF |
| vout | 25 fF | 273 fF (6.8% of C2) | 232 fF |
| ramp | 15 fF | 146 fF (7.3% of Crep) | 121 fF |
| thr | 15 fF | 146 fF | 111 fF |
| inn (G5 gate side of Caz) | 5 fF | 255 fF | 44 fF |
| x (step side of Caz) | 70 fF | 291 fF | 68 fF |

The wiring is four to twenty times the estimates; which stretch of the route carries most of it was not measured. It moved the calibrated codes up by four and ss_1v62_85 to the top code, until the DAC and vthr were re-centred (doc/failures.md).

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| dac_segment_weight: the 16-unit DAC segment drawn w=1.6 | tests/faults/dac_segment_weight.patch | spec:gm_span in `signoff run signoff/hortune.toml` |
| c1_unit_open: one C1 unit's top plate left unconnected in the layout | tests/faults/c1_unit_open.patch | lvs:hortune_core in `signoff run signoff/hortune_core.toml` |
| ota_mirror_length: the transconductor's mirror drawn l=4 for l=2 | tests/faults/ota_mirror_length.patch | spec:mirror_q_rise (the model bench fits a mirror pole near 7 MHz, and its own Q rise reads 13.6 to 18.6%) |
| sar_bit_decision: hortune_sar stores cmp in place of ~cmp | tests/faults/sar_bit_decision.patch | spec:logic_bench (288 failures) |

Each patch is applied by the sign-off tool to a copy of the project, and its first lines say that it is a deliberate test bug.

### The logic and its flow

tests/logic/hortune_sar_tb.sv runs hortune_sar around a behavioural replica and comparator (tests/logic/hortune_replica_model.sv: the ramp grows by 9 + code units a cycle of integration, and the comparator decides 10 ns after cmp_clk rises). For every target code from 0 to 31 it checks the found code, that done rises within 64 cycles of reset release and stays, that the code holds after done, and that a reset at eight points of a search restarts it cleanly. tests/logic/hortune_sar_reset_tb.sv counts every unknown or high-impedance output in Icarus from the first clock edge with rst_n low onward. `make logic-bench` runs both, and `verilator --lint-only -Wall` reports nothing on the RTL.

flow/run_flow.py takes rtl/hortune_sar.sv through the stock OpenROAD-flow-scripts flow on sky130hd (read with read_slang, a 70 x 70 um die, 88 cells), repairing at the slow and fast corners. It then counts the detailed router's violations and check_antennas on the final design, and times the routed design with its extracted SPEF in OpenSTA one corner at a time (ss_n40C_1v60, which a register-to-register test showed slower than the ss library at 100 C, and ff_n40C_1v95) with a 5% derate on cells and nets. The hold check from rst_n into its two-flop synchroniser is cut, and recovery keeps its 20 ns budget. Both corners use the flow's one nominal RC extraction. The flow's own `make lvs` fails as installed, so it is not run, and no LVS or DRC deck is run on the block's GDS. `make flow` runs the script, and `make flow-image` draws doc/flow_layout.png.

## Getting started

You need the tools of this machine (ngspice 45, Verilator, the SKY130 kit in $PDK_ROOT) and the sign-off command `signoff`, which the project uses and does not contain. Two commands do all the set-up:

```
make setup typ      # install the Python packages, build the logic, run the typical corner
make setup check    # the same set-up, then the tests and the whole sign-off
```

`make typ` prints the trim code, the -3 dB frequency and the THD at tt_1v80_27. `make corners CORNER=ss_1v62_m40` runs every bench at one corner. `make mc` runs the mismatch set at typical, and `make mc CORNER=ff_1v98_m40` at another corner. `make layout` draws the core and signs it off alone, and `make crossings` runs the range crossings. `make model CORNER=...` fits and compares the model at one corner (MODEL_CODE=N for another code than 11), and `make sweep` records THD against amplitude and long spectra on the model at the five corners into doc/sweep. `make logic-bench` and `make flow` run the logic's testbench and flow alone, and `make plots` redraws the datasheet plots from the last sign-off run. `make test` runs the tests of the measurement code alone. `make build` builds the logic's library, compiles the model and draws the core.

The project needs the sign-off command `signoff` and does not contain it. `make check` runs `signoff run` on each configuration in signoff/: hortune.toml (the filter, kind models) and hortune_core.toml (the drawn core, kind analog). Only SIGNOFF PASS, the last line of `signoff run`, means signed off. A row listed in signoff/pending that fails ends the run in SIGNOFF OPEN.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| cal | benches/run_filter.py: calibration transient, then .ac with the drivers' inputs tied to the found code | code, f3db_mhz, cycles, gain_100k_db, peaking_db, q_rise_pct, idd_ua, offset_mv |
| thd | calibration, then a 200 kHz, 100 mVpp transient at the found code | thd_dbc |
| noise | calibration, then .noise at the found code | noise_uvrms |
| tone | calibration, then a 1 MHz sine against .ac at the found code | error_db |
| ota | G4 loaded as in the biquad, loop broken for AC, at codes 0 and 31 | pm_deg and mirror_pole_mhz (the worse code), gain_db, and each figure per code |
| dac | gm of one transconductor at codes 0, 1, 10, 11, 12, 30 and 31 | gm_span, step_low_pct, step_mid_pct, step_high_pct |
| comparator | slow ramp on the real ramp capacitor, thr floating on its own | offset_mv, kick_mv, kick_shift_mv, idd_ua |
| cosim | the logic with a forced comparator pattern | code_error, cycles, idd_driver_na |
| replica | one bit of the sequence at a fixed code | ramp_height_mv, ramp_ratio, start_level_mv, az_residue_mv |
| core | benches/core.sp in signoff/hortune_core.toml: the core alone at a fixed bench bias, .ac of the biquad and one replica integration | f3db_per_slope, f0_per_slope |
| model | benches/run_model.py: hortune_ota block runs at code 11, the Verilog-A fit, and the model biquad against the transistor biquad | f3db_error_pct, mirror_q_rise_pct, thd_200mvpp_dbc, dynamic_range_db, and every fitted parameter |
| logic | benches/run_logic.py: the self-checking testbench and the reset test in Icarus | failures, reset_unknowns |
| flow | flow/run_flow.py: the stock ORFS flow on sky130hd and OpenSTA at two corners | violations, slack_slow_ns, slack_fast_ns |

The measurement code is the Python package `measure` (THD, integrated noise, response figures, worst-corner pick), with its tests under tests/. It reads ngspice's binary rawfiles through spicelib's RawRead and refuses ASCII rawfiles, on which spicelib 1.6.4 does not return. One test case is a listed miss, marked as an expected failure: spicelib does not notice a renumbered variable line.

## Documents

doc/datasheet.md is the user's guide, with its plots in doc/plots. doc/design_review.rst holds the findings of the reviews of the plan, of the first circuit and of revision 2, and the run that covers each. doc/failures.md keeps each design failure with its cause and fix. doc/sweep holds the model's THD sweep and spectra.

The sizing of the transconductor follows *Analysis and Design of MOS Differential Amplifier* (technical report, October 2016), section Design of Differential Amplifier: tail current from gm and slew, output resistance from gain, mirror W/L from the upper common-mode limit and tail W/L from the lower one. The mirror pole follows its section Frequency Response.

## Open items

These stay open, and signoff/pending lists each with its figure:

- mismatch_ff: the mismatch set at ff_1v98_m40, outside CI, has one of 20 samples outside 0.93 to 1.07 MHz (1.105 MHz).
- thd_200mvpp_model: the stretch row misses -40 dBc at 200 mVpp at three corners on the model (worst -32.5 dBc at ss_1v62_m40).
- mirror_margin: the mirror pole's own Q rise at the lowest-current operating point is about 9.5%, half a point under 10%.
- second_corner: the second selectable corner frequency is not built.
