# hortune

hortune is a self-calibrating second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver. Its -3 dB corner is 1.00 MHz and is held within 5% over process, supply (1.62 to 1.98 V) and temperature (-40 to 85 C) by a replica gm/C calibration that runs once after reset. A static pin, narrow, halves the corner to 500 kHz by switching a capacitor bank onto each integrator, and the same calibration serves both modes. You supply a 10 uA reference current, a 10 MHz clock and three reference voltages.

Every block is a hand-written SPICE subcircuit on the SKY130 kit, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. The filter core (the four filter transconductors, the replica integrator, every capacitor and the two bank switches) is drawn in Magic from the kit's device generators and extracted; the DAC, the comparator, the drivers and the logic are simulated from their schematics. A Verilog-A model of the transconductor, fitted at each corner from block runs, carries the records too long for CI. The logic has its own self-checking testbench and goes through the kit's stock OpenROAD flow.

doc/datasheet.md is the user's guide: pins, references and their accuracy, the input and iref windows, the calibration sequence, the mode change, and the characteristics per corner in both modes with plots.

## Block diagram

```
              +---------------------- hortune_core ----------------------+
  vin ------->| G1 -> v1 (C1) -> G3 -> vout (C2) ----------------------->|---> vout
              |      ^ G2 <-------------'  ^ G4 (damping)               |
  narrow --|>-|-> banks C1b on v1, C2b on vout, bottom plates to vss     |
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
| hortune_biquad | G1 to G4, C1 (ten cap_mim_m3_1 units of 22.2 x 22.2 um, about 1.0 pF each), C2 (four units), and the narrow banks C1b (ten units) and C2b (four units), each with its bottom plate switched to vss by one nfet_01v8 (w=10 and w=4, l=0.15) |
| hortune_replica | G5, Crep (two units), Caz (four), the thr capacitor (two) and their switches |
| hortune_core | biquad and replica, drawn in layout/hortune_core.tcl |
| hortune_dac | reference diode of 35 units, base of 8.5 units, a half unit switched on by done, binary segments of 1 to 16 units, every one built from the same w=1 l=4 unit (netlist written by scripts/write_dac.py), 2:1 pfet copy into a tail-bias diode the size of a tail |
| hortune_comparator | StrongARM latch with a NOR SR latch |
| hortune_tgate, hortune_driver | switches, and the kit inverters between the logic or the narrow pin and the switches |
| hortune_logic | bridges and the d_cosim instance of rtl/hortune_sar.sv |
| hortune_analog, hortune | the analog side with its drivers, and the top level with the logic |

## Pins and references

| Pin | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | DC from vcm - 5 mV to vcm + 15 mV, 100 mVpp |
| vout | output | DC at vcm, at most one hortune_ota input of load (a w=8 l=8 gate), as in the benches |
| vcm | reference | 0.820 V |
| vcal | reference | vcm - 50 mV; 1 mV of error moves f-3dB by about 2% |
| vthr | reference | 1.187 V, a design constant |
| iref | input | 10 uA into the pin, within 9.5 to 10.5 uA |
| clk | input | 10 MHz |
| rst_n | input | low resets; calibration starts on release |
| narrow | input | high selects the 500 kHz corner; static, and may change after done without a new calibration |
| done, code[4:0] | output | calibration finished, trim code |

After rst_n rises, the logic tries each bit of the code from the top down. A bit takes 11 clock cycles: reset of the replica with the trial code on the DAC, 5 cycles of auto-zero, 4 cycles of integration of the 50 mV step, and one compare cycle. done rises 57.5 clock periods after the release. The code then holds, the comparator clock stops and the replica stays in reset. The search tries 8.5 + code units of tail current and the filter runs on 9 + code units once done is high, so the search ends at the code nearest its target rather than the one below it.

## Results

Unless a row says otherwise, every figure below comes from one run, `signoff run signoff/hortune.toml` (its folder is build/signoff/hortune), which runs every bench at the five corners of signoff/hortune.limits.toml and the mismatch rows at tt_1v80_27. The cal, thd, noise, tone, narrow and mode benches simulate the extracted core (hortune_core with its narrow banks, capacitance extracted by Magic from the drawn layout) with the DAC, comparator, drivers and logic from their schematics; the sign-off tool labels these figures "on the schematic", since the bench also holds blocks that are not drawn. The ota, dac, comparator, cosim and replica benches are schematic only.

| Row | Limit | Result | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| f-3dB after calibration, typical corner (function_typ) | 0.95 to 1.05 MHz | 0.987 MHz | tt_1v80_27 | cal | extracted core |
| f-3dB after calibration | 0.95 to 1.05 MHz | 0.982 to 1.000 MHz | all five | cal | extracted core |
| f-3dB, 20 mismatch samples | 0.93 to 1.07 MHz | 0.957 to 1.005 MHz (sigma 1.60%), all inside | tt_1v80_27 | cal | extracted core |
| calibration time | at most 64 cycles | 57.53 | all five | cal | extracted core |
| THD, 100 mVpp at 200 kHz | at most -40 dBc | -43.9 dBc | ff_1v98_m40 | thd | extracted core |
| output noise, 10 kHz to 1 MHz | at most 250 uVrms | 91.9 uVrms | ff_1v98_85 | noise | extracted core |
| gain at 100 kHz | 0 +/- 1 dB | -0.20 to -0.13 dB | all five | cal | extracted core |
| peaking | at most 1 dB | 0 dB | all five | cal | extracted core |
| supply current | at most 80 uA at typical | 65.3 uA | tt_1v80_27 | cal | extracted core |
| Q rise over 1/sqrt(2) | at most 10% | 1.9 to 4.5% | all five | cal | extracted core |
| gm span, code 31 over code 0 | at least 1.9 | 2.05 to 2.30 | all five | dac | schematic |
| comparator offset sigma, 30 samples | at most 2 mV | 1.33 mV | tt_1v80_27 | comparator | schematic |
| phase margin of G4, worse of codes 0 and 31 | at least 60 deg | 86.4 to 87.5 deg | all five | ota | schematic |
| mirror pole at code 0 (reported) | | 10.17 to 12.94 MHz | all five | ota | schematic |
| output offset sigma before calibration (reported) | | 2.75 mV | tt_1v80_27 | cal | extracted core |
| code for a forced comparator pattern, minus the expected code | 0 | 0 | all five | cosim | schematic |
| 1 MHz transient gain minus .ac gain | +/- 0.087 dB | -0.003 dB | tt_1v80_27 | tone | extracted core |
| replica start level, move over the last half cycle of auto-zero | +/- 0.1 mV | -0.018 to +0.006 mV | all five | replica | schematic |
| narrow f-3dB after calibration (f3db_narrow) | 0.475 to 0.525 MHz | 0.495 to 0.501 MHz | all five | narrow | extracted core |
| narrow gain at 50 kHz (gain_50k_narrow) | 0 +/- 1 dB | -0.20 to -0.13 dB | all five | narrow | extracted core |
| narrow peaking above the 50 kHz gain (peaking_narrow) | at most 1 dB | 0 dB | all five | narrow | extracted core |
| narrow Q rise over 1/sqrt(2) (q_rise_narrow) | at most 10% | -5.3 to -3.3% | all five | narrow | extracted core |
| narrow THD, 100 mVpp at 100 kHz (thd_narrow) | at most -40 dBc | -44.3 dBc | ff_1v98_m40 | narrow | extracted core |
| narrow output noise, 10 kHz to 500 kHz (noise_narrow) | at most 250 uVrms | 63.8 uVrms | ff_1v98_85 | narrow | extracted core |
| f-3dB after narrow rises after done, from a 500 kHz tone (mode_change_corner) | 0.475 to 0.525 MHz | 0.496 MHz | tt_1v80_27 | mode | extracted core |
| code after narrow rises, minus the code before (mode_change_code) | 0 | 0 | tt_1v80_27 | mode | extracted core |
| vout within 1 mV after narrow rises (mode_change_settling, reported) | | 2.55 us | tt_1v80_27 | mode | extracted core |
| f-3dB at iref 9.5 and 10.5 uA (f3db_iref) | 0.95 to 1.05 MHz | 0.978 to 1.027 MHz | all five | cal | extracted core |
| code at iref 9.5 and 10.5 uA (code_spare_iref) | 1 to 30 | 2 to 27 | all five | cal | extracted core |
| THD with the input DC at vcm - 5 mV and vcm + 15 mV (thd_input_dc) | at most -40 dBc | -42.0 dBc | ff_1v98_m40, -5 mV | thd | extracted core |
| core f-3dB over replica ramp slope, narrow low (corner_to_slope) | 1.018 to 1.118 MHz/(V/us) | 1.039 to 1.096 | all five | core, in `signoff run signoff/hortune_core.toml` | extracted core |
| core f-3dB over replica ramp slope, narrow high (narrow_to_slope) | 0.511 to 0.561 MHz/(V/us) | 0.521 to 0.550 | all five | core, in `signoff run signoff/hortune_core.toml` | extracted core |
| model f-3dB against the transistor biquad, code 11 | at most 3% | 0.44 to 1.13% | all five | model | model and schematic |
| Q rise from the mirror pole alone, code 11 (own row) | at most 10% | 7.4 to 9.9% | all five | model | model |
| THD at 200 mVpp, 200 kHz (stretch) | at most -40 dBc | -44.7 to -33.8 dBc, two corners not met | all five | model | model |
| dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude (stretch) | at least 50 dB | 57.7 to 61.3 dB | all five | model | model |
| self-checking logic testbench, failures | 0 | 0 (32 target codes, 288 searches) | none | logic | RTL, Icarus |
| unknown or high-impedance outputs from the first clock edge in reset | 0 | 0 (818 checks) | none | logic | RTL, Icarus |
| routing and antenna violations | 0 | 0 | none | flow | routed, ORFS sky130hd |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.647 ns (hold) | ss_n40C_1v60 | flow | routed, ORFS sky130hd |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.159 ns (hold) | ff_n40C_1v95 | flow | routed, ORFS sky130hd |

The noise is an estimate from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The model bench runs at code 11, away from every corner's calibrated code. The run ends in SIGNOFF PASS, and `signoff run signoff/hortune_core.toml` does too. What stays open is listed at the end of this page and in signoff/pending.

The same run gives, at each corner (extracted core):

| Corner | Code | f-3dB | THD | Noise | Supply current | Q rise | Narrow f-3dB | Narrow THD at 100 kHz | Narrow noise to 500 kHz | Narrow Q rise |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 10 | 0.987 MHz | -50.1 dBc | 78.1 uVrms | 65.3 uA | 2.4% | 0.496 MHz | -51.7 dBc | 54.4 uVrms | -4.6% |
| ss_1v62_m40 | 9 | 0.997 MHz | -45.3 dBc | 63.4 uVrms | 58.0 uA | 2.1% | 0.496 MHz | -45.6 dBc | 44.3 uVrms | -5.2% |
| ss_1v62_85 | 26 | 1.000 MHz | -44.6 dBc | 83.7 uVrms | 114.5 uA | 1.9% | 0.501 MHz | -45.3 dBc | 58.8 uVrms | -5.3% |
| ff_1v98_m40 | 2 | 0.997 MHz | -43.9 dBc | 69.4 uVrms | 37.8 uA | 4.5% | 0.501 MHz | -44.3 dBc | 48.1 uVrms | -3.3% |
| ff_1v98_85 | 9 | 0.982 MHz | -50.4 dBc | 91.9 uVrms | 64.8 uA | 3.5% | 0.495 MHz | -54.9 dBc | 63.8 uVrms | -4.0% |

The supply current is bounded at typical only; at ss_1v62_85 the calibration asks for about twice the typical tail current. The narrow Q sits 3 to 5% under 1/sqrt(2), because the gate loads on vout do not double with the banks; the response stays flat to the corner (no peaking). The spec step of that run took 332 s on 8 cores, with the model, logic and flow benches, and the whole of `.ci/run` on a clean clone with an empty HOME took 5.8 minutes.

### Windows of iref and the input DC

The calibration absorbs iref only within the DAC's range. At 9.5 and 10.5 uA every corner calibrates within 0.978 to 1.027 MHz at codes 2 to 27 (rows f3db_iref and code_spare_iref above), so the stated window is 9.5 to 10.5 uA. The mismatch spread at ss_1v62_85 uses most of the room at the top:

| Set | Run | f-3dB over 20 samples | Sigma | Mean | Codes | Outside 0.93 to 1.07 MHz |
|---|---|---|---|---|---|---|
| ss_1v62_85 at 9.5 uA, outside CI | `make mc CORNER=ss_1v62_85 IREF=9.5u` | 0.962 to 1.023 MHz | 1.57% | 0.987 MHz | 25 to 31 | none: met, every sample also within 5%; sample 11 ends at code 31, with no code to spare |

The filter is DC coupled, so an input DC of vcm + d puts every transconductor at a differential input near d. `make input-window` sweeps d from -20 to +30 mV at ff_1v98_m40 and ss_1v62_m40 (cal and thd benches, extracted core, run into build/input_window): THD at 100 mVpp and 200 kHz stays under -40 dBc from about -9.5 to +21 mV, the gain at 100 kHz stays within -0.24 to -0.12 dB and f-3dB within 0.974 to 1.003 MHz over the whole sweep. The stated window is vcm - 5 mV to vcm + 15 mV, held by thd_input_dc at both edges at the five corners (-42.0 to -53.8 dBc). The run exits 1, since the points outside the window miss the THD row by design, and it lists them. doc/plots/input_window.png shows the sweep.

### Mismatch

| Set | Run | f-3dB over 20 samples | Sigma | Mean | Outside the window |
|---|---|---|---|---|---|
| tt_1v80_27 (the row) | `signoff run signoff/hortune.toml` | 0.957 to 1.005 MHz | 1.60% | 0.982 MHz | none of 0.93 to 1.07 MHz: met |
| ff_1v98_m40, outside CI | `make mc CORNER=ff_1v98_m40` | 0.949 to 1.056 MHz | 2.41% | 1.010 MHz | none of 0.93 to 1.07 MHz: met |
| tt_1v80_27, narrow high, outside CI | `make mc NARROW=1` (narrow bench) | 0.480 to 0.505 MHz | 1.62% | 0.493 MHz | none of 0.465 to 0.535 MHz: met |
| ss_1v62_85 at iref 9.5 uA, outside CI | `make mc CORNER=ss_1v62_85 IREF=9.5u` | 0.962 to 1.023 MHz | 1.57% | 0.987 MHz | none of 0.93 to 1.07 MHz: met |

Every set is the extracted core with the same fixed seeds. The search rounds to the nearest code, so the ff_1v98_m40 set, where a code step is about 6% of gm, now stays inside; the truncating search of revision 2 left one sample there at 1.105 MHz. The lowest sample of every set is sample 13. The sets at tt_1v80_27 sit about 2% under their centres, because vthr is held where ff_1v98_m40 cannot reach code 3 at 10 uA (doc/failures.md). The attempts that brought the row from 5.3% to 1.6% are in doc/failures.md.

### Mirror pole margin

The doublet of each transconductor's mirror (pole p, zero 2p) adds excess phase to each integrator and raises Q. The model bench measures that share alone: the model biquad's Q with the fitted p against the same biquad with p 1000 times higher. At code 11 the sign-off run reads, and at each corner's calibrated code `make model CORNER=... MODEL_CODE=...` reads (outside CI, schematic biquad without the core's wiring):

| Corner | Code 11: pole, Q rise | Calibrated code | Biquad f-3dB there | Pole there | Q rise from the pole alone | Margin to 10% |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 13.63 MHz, 8.4% | 10 | 1.079 MHz | 13.26 MHz | 8.4% | 1.6 points |
| ss_1v62_m40 | 13.81 MHz, 8.6% | 9 | 1.085 MHz | 13.09 MHz | 8.6% | 1.4 points |
| ss_1v62_85 | 12.06 MHz, 7.4% | 26 | 1.095 MHz | 14.46 MHz | 7.9% | 2.1 points |
| ff_1v98_m40 | 15.85 MHz, 9.9% | 2 | 1.091 MHz | 11.05 MHz | 10.05% | none at 1.091 MHz; about 0.8 points at the calibrated 0.997 MHz |
| ff_1v98_85 | 12.89 MHz, 9.1% | 9 | 1.082 MHz | 12.18 MHz | 9.1% | 0.9 points |

The share follows f0/p closely, about 1.03 f0/p at every corner, against the 0.71 f0/p of the first-order estimate 2 Q f0/(2p). The model's biquad has no layout wiring, so it sits 8 to 10% above the extracted core's corner at the calibrated code. Scaled to the extracted core's 0.997 MHz, the lowest-current corner, ff_1v98_m40 at code 2, reads about 9.2%: the margin there is under one point, and it is listed in signoff/pending. The whole biquad's Q rise over 1/sqrt(2), which also holds the finite gain that lowers Q, reads 1.9 to 4.5% on the extracted core. With narrow high f0/p halves, so the pole's share falls to about 4 to 5%.

### Range crossings, outside CI

`make crossings` adds four corners to a copy of the configuration (build/crossings/hortune.toml) and runs the ota, dac, comparator, replica and cosim benches and the calibrated cal and thd benches at each (extracted core, run into build/crossings). `signoff sim --corner` runs every chosen row at those corners in place of the row's own corners (`signoff help spec`), so the supply-current row, which the specification bounds at typical only, is judged at each crossing too. It misses at xff_1v62_85_high (103.7 uA), the run exits 1, and the target prints that miss before it exits; it is the only miss.

| Crossing | Code | f-3dB | f-3dB at 9.5 and 10.5 uA | THD | THD at -5 and +15 mV | Q rise | Supply | gm span | PM, worse code | Mirror pole, code 0 | Ramp ratio | Comparator offset | Cosim code error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xss_1v62_m40_typ (ss, 1.62 V, -40 C, passives typical) | 6 | 1.009 MHz | 1.017, 1.037 MHz | -44.6 dBc | -43.1, -42.7 dBc | 3.7% | 48.4 uA | 2.22 | 86.6 deg | 10.48 MHz | 0.875 | -0.07 mV | 0 |
| xff_1v62_85_low (ff, 1.62 V, 85 C, res and cap low) | 11 | 1.022 MHz | 1.021, 1.020 MHz | -51.0 dBc | -50.1, -50.7 dBc | 3.9% | 70.2 uA | 2.11 | 86.7 deg | 10.03 MHz | 0.990 | 0.09 mV | 0 |
| xff_1v62_85_high (ff, 1.62 V, 85 C, res and cap high) | 21 | 0.983 MHz | 0.989, 0.990 MHz | -50.8 dBc | -50.3, -50.0 dBc | 1.0% | 103.7 uA | 2.11 | 87.5 deg | 10.06 MHz | 0.796 | 0.07 mV | 0 |
| xss_1v98_m40_low (ss, 1.98 V, -40 C, res and cap low) | 3 | 1.013 MHz | 1.031, 1.043 MHz | -44.5 dBc | -42.6, -43.7 dBc | 4.6% | 40.1 uA | 2.26 | 86.4 deg | 13.03 MHz | 0.980 | 0.07 mV | 0 |

Every crossing calibrates inside 0.95 to 1.05 MHz, also at the edges of the iref window, and meets every row that these benches print, apart from the supply current above. The narrow, noise, tone and mode benches and the mismatch sets were not run at the crossings. The comparator offset here is the nominal one, without mismatch.

### The drawn core

`make layout` draws hortune_core with layout/hortune_core.tcl (Magic, the kit's device generators, one script that places and routes), then runs `signoff run signoff/hortune_core.toml`: DRC, netgen LVS, extraction of capacitance, and the core bench on the extracted netlist at the five corners. The five transconductors stand side by side in one orientation with dummies at the ends; each input pair (four fingers) and each mirror (four fingers) is interdigitated ABBA. Every MIM unit of C1, C2, C1b, C2b, Crep, Caz and the thr capacitor sits in one 10 by 4 array with a ring of dummy units, so that Crep and the bank units see the surroundings of a filter unit; four spare slots are drawn as units tied to vss. The banks take three columns of their own and column 0's two former spare slots, where no v1 lane runs beside the thr lane. The two bank switches stand at the end of the switch row.

| Check | Result |
|---|---|
| DRC (Magic, the kit's rules) | 0 errors; antenna and density rules are not run |
| LVS (netgen) | match, 89 devices and 14 ports |
| Area | 120,703 um2 (443 x 272 um) |
| corner_to_slope (core bench, narrow low, extracted) | 1.061 tt_1v80_27, 1.057 ss_1v62_m40, 1.039 ss_1v62_85, 1.096 ff_1v98_m40, 1.068 ff_1v98_85 |
| narrow_to_slope (core bench, narrow high, extracted) | 0.533, 0.530, 0.522, 0.550, 0.537; narrow over wide f-3dB 0.501 to 0.503 |
| the same two on the schematic (`signoff sim --schematic`, outside the sign-off) | 1.024 to 1.072 and 0.502 to 0.522 |

Each row's limits are the extracted envelope widened by 2% on each side; they guard the ratio that the layout's parasitics disturb, since the calibration sets the replica's slope and the filter follows through that ratio. The banks moved corner_to_slope down from the 1.062 to 1.126 of the core without them, so its limits were derived again (doc/failures.md).

Extracted wiring, summed from the coupling capacitors of the extracted netlist that `signoff run signoff/hortune_core.toml` writes (build/signoff/hortune_core/netlists/hortune_core.spice), total to every other net. The schematic's former estimates were removed from the drawn blocks; revision 2 is the core before the banks.

| Net | Schematic estimate | Revision 2 | Extracted now | Of which to vss | Other large parts |
|---|---|---|---|---|---|
| v1 | 30 fF | 575 fF (5.8% of C1) | 1117 fF | 592 fF | 468 fF to c1b (top over bottom plate of C1b) |
| vout | 25 fF | 273 fF (6.8% of C2) | 515 fF | 261 fF | 181 fF to c2b |
| ramp | 15 fF | 146 fF (7.3% of Crep) | 148 fF | 121 fF | |
| thr | 15 fF | 146 fF | 149 fF | 112 fF | |
| inn (G5 gate side of Caz) | 5 fF | 255 fF | 258 fF | 42 fF | 181 fF to x |
| x (step side of Caz) | 70 fF | 291 fF | 295 fF | 67 fF | |
| c1b (C1b bottom plate) | | | 662 fF | 170 fF | 468 fF to v1 |
| c2b (C2b bottom plate) | | | 250 fF | 62 fF | 181 fF to vout |
| narrow (switch gates) | | | 25 fF | 8 fF | 7 fF each to c1b and c2b |

With narrow high the bottom nets sit at vss, so v1 carries C1 and C1b with about 1.1 pF of wiring and vout C2 and C2b with 0.5 pF. With narrow low each bank floats in series with what its bottom net carries apart from its own top plate (192 fF on c1b and 69 fF on c2b, mostly to vss), which loads v1 by about 188 fF and vout by about 67 fF on top of the wiring to vss. The replica's nets moved by 1 to 4 fF.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| dac_segment_weight: the 16-unit DAC segment written as 6 units in scripts/write_dac.py | tests/faults/dac_segment_weight.patch | spec:gm_span in `signoff run signoff/hortune.toml`, once the build writes the netlist again |
| c1_unit_open: one C1 unit's top plate left unconnected in the layout | tests/faults/c1_unit_open.patch | lvs:hortune_core in `signoff run signoff/hortune_core.toml` |
| bank_size: C1b drawn and written as eight units in place of ten, in schematic and layout alike, so LVS passes | tests/faults/bank_size.patch | spec:narrow_to_slope in `signoff run signoff/hortune_core.toml` (0.583 to 0.615, every corner above 0.561) |
| ota_mirror_length: the transconductor's mirror drawn l=4 for l=2 | tests/faults/ota_mirror_length.patch | spec:mirror_q_rise (the model bench fits a lower mirror pole, and its own Q rise goes over 10%) |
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

`make typ` prints the trim code, the -3 dB frequency and the THD at tt_1v80_27. `make corners CORNER=ss_1v62_m40` runs every bench at one corner. `make mc` runs the mismatch set at typical, `make mc CORNER=ff_1v98_m40` at another corner, `make mc NARROW=1` the narrow bench over the same samples, and `make mc CORNER=ss_1v62_85 IREF=9.5u` the cal bench at another reference current. `make input-window` sweeps THD and gain against the input's DC level at ff_1v98_m40 and ss_1v62_m40. `make layout` draws the core and signs it off alone, and `make crossings` runs the range crossings. `make model CORNER=...` fits and compares the model at one corner (MODEL_CODE=N for another code than 11), and `make sweep` records THD against amplitude and long spectra on the model at the five corners into doc/sweep. `make logic-bench` and `make flow` run the logic's testbench and flow alone, and `make plots` redraws the datasheet plots from the last sign-off run and the runs of `make mc CORNER=ff_1v98_m40`, `make mc NARROW=1` and `make input-window`. `make test` runs the tests of the measurement code alone. `make build` builds the logic's library, compiles the model and draws the core. scripts/write_dac.py writes circuits/hortune_dac.spice, which is committed; run it after you change the DAC's unit counts.

The project needs the sign-off command `signoff` and does not contain it. `make check` runs `signoff run` on each configuration in signoff/: hortune.toml (the filter, kind models) and hortune_core.toml (the drawn core, kind analog). Only SIGNOFF PASS, the last line of `signoff run`, means signed off. A row listed in signoff/pending that fails ends the run in SIGNOFF OPEN.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| cal | benches/run_filter.py: calibration transient, then .ac with the drivers' inputs tied to the found code; a row's `at` sets iref and the input DC (vin_offset) | code, f3db_mhz, cycles, gain_100k_db, peaking_db, q_rise_pct, idd_ua, offset_mv |
| thd | calibration, then a 200 kHz, 100 mVpp transient at the found code | thd_dbc |
| noise | calibration, then .noise at the found code | noise_uvrms |
| tone | calibration, then a 1 MHz sine against .ac at the found code | error_db |
| narrow | calibration with narrow high from power-up, then .ac, .noise to 500 kHz and a 100 kHz, 100 mVpp transient at the found code | code, f3db_mhz, gain_50k_db, peaking_db, q_rise_pct, noise_uvrms, thd_dbc |
| mode | calibration with narrow low, narrow raised 9 us after power-up, a 20 mVpp tone at 500 kHz from 20 us, then the narrow .ac at the found code | code_change, settle_us, tone_error_db, ac_f3db_mhz, settled_f3db_mhz (the .ac corner scaled by the tone's gain against the .ac gain) |
| ota | G4 loaded as in the biquad, loop broken for AC, at codes 0 and 31 | pm_deg and mirror_pole_mhz (the worse code), gain_db, and each figure per code |
| dac | gm of one transconductor at codes 0, 1, 10, 11, 12, 30 and 31 | gm_span, step_low_pct, step_mid_pct, step_high_pct |
| comparator | slow ramp on the real ramp capacitor, thr floating on its own | offset_mv, kick_mv, kick_shift_mv, idd_ua |
| cosim | the logic with a forced comparator pattern | code_error, cycles, idd_driver_na |
| replica | one bit of the sequence at a fixed code | ramp_height_mv, ramp_ratio, start_level_mv, az_residue_mv |
| core | benches/core.sp in signoff/hortune_core.toml: the core alone at a fixed bench bias, .ac of the biquad with narrow low and high, and one replica integration | f3db_per_slope, f0_per_slope, narrow_f3db_per_slope, narrow_ratio |
| model | benches/run_model.py: hortune_ota block runs at code 11, the Verilog-A fit, and the model biquad against the transistor biquad | f3db_error_pct, mirror_q_rise_pct, thd_200mvpp_dbc, dynamic_range_db, and every fitted parameter |
| logic | benches/run_logic.py: the self-checking testbench and the reset test in Icarus | failures, reset_unknowns |
| flow | flow/run_flow.py: the stock ORFS flow on sky130hd and OpenSTA at two corners | violations, slack_slow_ns, slack_fast_ns |

The measurement code is the Python package `measure` (THD, integrated noise, response figures, settling time, worst-corner pick), with its tests under tests/. It reads ngspice's binary rawfiles through spicelib's RawRead and refuses ASCII rawfiles, on which spicelib 1.6.4 does not return. One test case is a listed miss, marked as an expected failure: spicelib does not notice a renumbered variable line.

## Documents

doc/datasheet.md is the user's guide, with its plots in doc/plots. doc/design_review.rst holds the findings of the reviews of the plan, of the first circuit, of revision 2 and of the plan for revisions 3 and 4, and the run that covers each. doc/failures.md keeps each design failure with its cause and fix. doc/sweep holds the model's THD sweep and spectra.

The sizing of the transconductor follows *Analysis and Design of MOS Differential Amplifier* (technical report, October 2016), section Design of Differential Amplifier: tail current from gm and slew, output resistance from gain, mirror W/L from the upper common-mode limit and tail W/L from the lower one. The mirror pole follows its section Frequency Response.

## Open items

These stay open, and signoff/pending lists each with its figure:

- thd_200mvpp_model: the stretch row misses -40 dBc at 200 mVpp at two corners on the model (worst -33.8 dBc at ss_1v62_m40).
- mirror_margin: the mirror pole's own Q rise at the lowest-current operating point is about 9.2%, under one point below 10%.
- rawfile_variable_index: one test of the rawfile reader is a listed expected failure (see Benches).
