# hortune

hortune is a self-calibrating second-order gm-C Butterworth low-pass filter for the baseband of a SKY130 receiver. Its -3 dB corner is 1.00 MHz. A replica gm/C calibration runs once after reset and holds the corner within 5% at the process, supply and temperature at which it ran, anywhere in a supply of 1.62 to 1.98 V and -40 to 85 C. A static pin, narrow, halves the corner to 500 kHz by switching a capacitor bank onto each integrator, and the same calibration serves both modes. You supply a 10 uA reference current, a 10 MHz clock and three reference voltages.

Every block is a hand-written SPICE subcircuit on the SKY130 kit, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. The whole analog side, hortune_analog, is drawn in Magic from the kit's device generators and standard cells and extracted: the filter core (the four filter transconductors, the replica integrator, every capacitor and the two bank switches), the DAC, the comparator, the drivers and the power-down switches. You receive the IP as one drawn block, hortune_macro: one short Magic script places hortune_analog beside the logic as the stock OpenROAD flow routed it, joins them and writes the macro's LEF, and the macro's own sign-off calibrates the extracted macro on its transistors, logic included, at every corner. A pin, pd, powers the filter down and keeps the code. The whole-filter benches of the filter's sign-off run the logic from its source, which is faster. A Verilog-A model of the transconductor, fitted at each corner from block runs, carries the records too long for CI. The logic has its own self-checking testbench and goes through the kit's stock OpenROAD flow.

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
  clk, rst_n, pd -> hortune_sar (d_cosim, or routed in hortune_macro) --+
                  rst az step cmp_clk done code[4:0], each through hortune_driver
  pd ---|>--> nbias to vss, iref pin opened from the DAC, rst held high, cmp_clk held low
```

hortune_macro holds hortune_analog and the routed hortune_sar side by side, with the nets between them on straight tracks and every pin of hortune at its edge.

| Cell | Contents |
|---|---|
| hortune_ota | five-transistor pair: nfet_01v8_lvt input pair w=5 l=5, pfet_01v8 mirror w=20 l=1.5, nfet_01v8 tail w=128 l=2 |
| hortune_biquad | G1 to G4, C1 (nine cap_mim_m3_1 units of 23.1 x 23.1 um, about 1.1 pF each), C2 (four units), and the narrow banks C1b (nine units) and C2b (four units), each with its bottom plate switched to vss by one nfet_01v8 (w=10 and w=4, l=0.15) |
| hortune_replica | G5, Crep (two units), Caz (four), the thr capacitor (two) and their switches |
| hortune_core | biquad and replica, drawn in layout/hortune_core.tcl |
| hortune_dac | reference diode of 35 units, base of 8.5 units, a half unit switched on by done, binary segments of 1 to 16 units, every one built from the same w=1 l=4 unit, 2:1 pfet copy into a tail-bias diode the size of a tail; drawn in layout/hortune_dac.tcl (scripts/write_dac.py writes the netlist and the array's unit plan) |
| hortune_comparator | StrongARM latch with a NOR SR latch of kit cells; drawn in layout/hortune_comparator.tcl |
| hortune_tgate, hortune_driver | switches, and the kit inverters (inv_1, then inv_2) between the logic or the narrow pin and the switches; the drivers are drawn as kit cells in hortune_analog |
| hortune_logic | bridges and the d_cosim instance of rtl/hortune_sar.sv |
| hortune_analog | the analog side with its drivers and power-down devices (a driver for pd, a w=10 l=0.15 series switch between the iref pin and the DAC, w=1 pull-downs on the DAC's diode gate and on nbias, kit gates that hold rst high and cmp_clk low), drawn in layout/hortune_analog.tcl with its LEF |
| hortune_sar | the logic routed by the stock flow on sky130hd; its gate-level netlist with supply pins (scripts/write_logic_spice.py) and its GDS (scripts/copy_logic_gds.py) are written in the build |
| hortune | the top level with the logic cosimulated, for the whole-filter benches |
| hortune_macro | hortune_analog and the routed hortune_sar, drawn in layout/hortune_macro.tcl with its LEF, and an antenna diode on narrow |

## Pins and references

| Pin | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | DC from vcm - 10 mV to vcm + 20 mV, 100 mVpp |
| vout | output | DC at vcm; load of one hortune_ota input (a w=5 l=5 gate, as in the benches) and up to 0.5 pF more |
| vcm | reference | 0.830 V |
| vcal | reference | vcm - 50 mV; 1 mV of error moves f-3dB by about 2% |
| vthr | reference | 1.176 V, a design constant |
| iref | input | 10 uA into the pin, within 9 to 11 uA |
| clk | input | 10 MHz |
| rst_n | input | low resets; calibration starts on release |
| narrow | input | high selects the 500 kHz corner; static, and may change after done without a new calibration |
| pd | input | high powers the filter down and keeps the code and done |
| done, code[4:0] | output | calibration finished, trim code |

After rst_n rises, the logic tries each bit of the code from the top down. A bit takes 11 clock cycles: reset of the replica with the trial code on the DAC, 5 cycles of auto-zero, 4 cycles of integration of the 50 mV step, and one compare cycle. done rises 57.5 clock periods after the release. The code then holds, the comparator clock stops and the replica stays in reset. The search tries 8.5 + code units of tail current and the filter runs on 9 + code units once done is high, so the search ends at the code nearest its target rather than the one below it.

The logic's clock passes a latch and an AND gate at its root (dlxtn_1 and and2_1 after synthesis), and every flop sits behind them, so that no flop toggles once done is high. pd passes two flops; on the third clock edge after it rises the sequencer parks with rst high and code and done held, and a flop closes the clock gate. pd falling opens it again without a clock edge. A search that pd interrupted then starts again from its first bit, and after done the filter runs again on the kept code with no new search. rst_n stays asynchronous, so a reset in power-down clears the logic, and the search starts when pd falls. In the analog side pd, through its own driver, pulls nbias to vss, opens the iref pin from the reference diode by a series switch, holds the diode's gate at vss, and holds rst high and cmp_clk low through two kit gates that take the place of those drivers' first inverters. A pull-down on the pin itself would short the source that feeds iref, which would keep flowing.

## Design of the transconductor

Every transconductor is the same five-transistor pair, sized by the procedure of *Analysis and Design of MOS Differential Amplifier* (technical report, October 2016), section Design of Differential Amplifier. The five tails share one bias line from the DAC, so each step is checked at the corner and code where it binds.

| Step | Rule | Result |
|---|---|---|
| Tail current from gm and slew | gm sets f0 = gm / (2 pi sqrt(C1 C2)) with C1 of nine and C2 of four 1.1 pF units and the gate loads, so about 44 uS at f0. The slew rate I/C2 must exceed the 200 mVpp tone's 2 pi f A at 1 MHz (0.63 V/us) | 9.7 uA at tt_1v80_27 (code 9), 4.5 to 21 uA over the codes and corners; I/C2 is at least 1.0 V/us at code 0 |
| Output resistance from gain | each integrator loses gm/A to the output conductance, so a gain A of 40 dB keeps the loss near 1% of gm | 39.6 to 42.8 dB over codes 0 and 31 at the five corners (ota bench); the shorter pair's 39.6 dB at ss_1v62_85 code 31 loses 1.05% |
| Mirror W/L from the upper common-mode limit | at ss_1v62_m40 the mirror-side input device must stay saturated with G3's mirror-side gate at vcm + 100 mV: vcm + 0.1 V at most V(mirror) + Vth | w=20 l=1.5 (W/L 13); its gate area, 30 um2, is set between the mirror pole and its matching |
| Tail W/L from the lower common-mode limit | at ss_1v62_85 and code 31 the tail must keep vcm - Vgs above its Vdsat | w=128 l=2 (W/L 64) |

The stack at the two corners that bound it, one transconductor at the calibrated code with both inputs and its output at vcm. The table comes from a DC operating point outside the project's benches (schematic transconductor, bias from the extracted DAC, four more tails on nbias), run to read Vth and Vdsat. The ota bench prints the tail and mirror nodes of the same copy at codes 0 and 31 with the bias from the extracted DAC, and `signoff sim signoff/hortune.toml ota --samples 0` reads (tail_code31_v 0.079 V at ss_1v62_85, mirror_code0_v 0.442 V and mirror_code31_v 0.358 V at ss_1v62_m40).

| Quantity | ss_1v62_m40, code 9 | ss_1v62_85, code 31 |
|---|---|---|
| supply | 1.62 V | 1.62 V |
| tail current | 9.2 uA | 19.5 uA |
| mirror Vsg | 1.21 V | 1.08 V |
| mirror node | 0.406 V | 0.536 V |
| pair Vth (with body effect) | 0.544 V | 0.428 V |
| upper input limit, mirror node + Vth | 0.950 V | 0.965 V |
| highest input, vcm + 100 mV | 0.930 V | 0.930 V |
| pair Vgs | 0.687 V | 0.751 V |
| tail node, vcm - Vgs | 0.143 V | 0.079 V |
| tail Vdsat | 0.042 V | 0.079 V |

The upper limit binds at ss_1v62_m40, where the mirror's Vsg is largest, and the lower one at ss_1v62_85, where the pair needs the most Vgs for the most current. vcm (0.83 V) sits where both hold, with 20 mV above the highest input at ss_1v62_m40 and none over the tail's Vdsat at ss_1v62_85 and code 31, where the top codes add little current (gm_span still reads 2.04 there). The shorter pair of w=5 l=5 needs about 10 mV more Vgs than revision 5's w=8 l=8 at both corners, which its higher Vth gives back at the top but not at the tail. More overdrive in the pair would buy linearity at the cold corners, but it raises Vgs at ss_1v62_85, where the tail has no room left, and a higher vcm to pay for it runs into the top at ss_1v62_m40 and into the replica's output stage at the top of its ramp. doc/failures.md keeps the attempts that found these limits.

The pair's W/L of 1 keeps the trim range and the linearity at the least current, and its area is set by its channel's lag. The doublet that the model fits to each transconductor takes in the drain-side charge of the pair's channel as well as the mirror pole, and at revision 5's w=8 l=8 that charge gave about half the lag at 1 MHz (doc/failures.md, Lag of the pair's channel in the fitted doublet). At w=5 l=5 the doublet's share of the Q rise is 4.2 to 5.6% at the calibrated codes. The smaller gates load vout less, so C1 and C1b carry nine units where they carried ten, and Q stays at 1/sqrt(2).

## Results

Unless a row says otherwise, every figure below comes from one run, `signoff run signoff/hortune.toml` (its folder is build/signoff/hortune), which runs every bench at the five corners of signoff/hortune.limits.toml and the mismatch rows at tt_1v80_27. The cal, thd, noise, tone, narrow and mode benches simulate the extracted hortune_analog (core, DAC, comparator and drivers, capacitance extracted by Magic from the drawn layout) with only the logic outside it; the sign-off tool labels these figures "on the schematic", since the bench also holds the next stage on vout, a hortune_ota from its schematic. The dac and comparator benches simulate the extracted DAC and comparator with drivers from their schematic. The ota, cosim and replica benches are schematic only.

| Row | Limit | Result | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| f-3dB after calibration, typical corner (function_typ) | 0.95 to 1.05 MHz | 0.976 MHz | tt_1v80_27 | cal | extracted analog side |
| f-3dB after calibration | 0.95 to 1.05 MHz | 0.976 to 1.007 MHz | all five | cal | extracted analog side |
| f-3dB, 20 mismatch samples | 0.93 to 1.07 MHz | 0.941 to 1.024 MHz (sigma 2.34%), all inside | tt_1v80_27 | cal | extracted analog side |
| calibration time | at most 64 cycles | 57.53 | all five | cal | extracted analog side |
| THD, 100 mVpp at 200 kHz | at most -40 dBc | -44.8 dBc | ff_1v98_m40 | thd | extracted analog side |
| output noise, 10 kHz to 1 MHz | at most 250 uVrms | 92.4 uVrms | ff_1v98_85 | noise | extracted analog side |
| gain at 100 kHz | 0 +/- 1 dB | -0.23 to -0.14 dB | all five | cal | extracted analog side |
| peaking | at most 1 dB | 0 dB | all five | cal | extracted analog side |
| supply current | at most 80 uA at typical | 63.4 uA | tt_1v80_27 | cal | extracted analog side |
| Q rise over 1/sqrt(2) | at most 10% | -0.9 to 1.0% | all five | cal | extracted analog side |
| gm span, code 31 over code 0 | at least 1.9 | 2.04 to 2.29 | all five | dac | extracted DAC |
| comparator offset sigma, 30 samples | at most 2 mV | 1.27 mV | tt_1v80_27 | comparator | extracted comparator |
| phase margin of G4, worse of codes 0 and 31 | at least 60 deg | 88.6 to 89.3 deg | all five | ota | schematic, bias from the extracted DAC |
| mirror pole at code 0 (reported) | | 21.45 to 26.69 MHz | all five | ota | schematic, bias from the extracted DAC |
| output offset sigma before calibration (reported) | | 2.77 mV | tt_1v80_27 | cal | extracted analog side |
| code for a forced comparator pattern, minus the expected code | 0 | 0 | all five | cosim | schematic |
| 1 MHz transient gain minus .ac gain | +/- 0.087 dB | -0.003 dB | tt_1v80_27 | tone | extracted analog side |
| replica start level, move over the last half cycle of auto-zero | +/- 0.1 mV | -0.027 to +0.010 mV | all five | replica | schematic |
| narrow f-3dB after calibration (f3db_narrow) | 0.475 to 0.525 MHz | 0.496 to 0.512 MHz | all five | narrow | extracted analog side |
| narrow gain at 50 kHz (gain_50k_narrow) | 0 +/- 1 dB | -0.23 to -0.14 dB | all five | narrow | extracted analog side |
| narrow peaking above the 50 kHz gain (peaking_narrow) | at most 1 dB | 0 dB | all five | narrow | extracted analog side |
| narrow Q rise over 1/sqrt(2) (q_rise_narrow) | at most 10% | -4.6 to -3.0% | all five | narrow | extracted analog side |
| narrow THD, 100 mVpp at 100 kHz (thd_narrow) | at most -40 dBc | -44.9 dBc | ff_1v98_m40 | narrow | extracted analog side |
| narrow output noise, 10 kHz to 500 kHz (noise_narrow) | at most 250 uVrms | 65.5 uVrms | ff_1v98_85 | narrow | extracted analog side |
| f-3dB after narrow rises after done, from a 500 kHz tone (mode_change_corner) | 0.475 to 0.525 MHz | 0.496 MHz | tt_1v80_27 | mode | extracted analog side |
| code after narrow rises, minus the code before (mode_change_code) | 0 | 0 | tt_1v80_27 | mode | extracted analog side |
| vout within 1 mV after narrow rises (mode_change_settling, reported) | | 2.59 us | tt_1v80_27 | mode | extracted analog side |
| f-3dB at iref 9 and 11 uA (f3db_iref) | 0.95 to 1.05 MHz | 0.977 to 1.006 MHz | all five | cal | extracted analog side |
| code at iref 9 and 11 uA (code_spare_iref) | 1 to 30 | 1 to 28 | all five | cal | extracted analog side |
| THD with the input DC at vcm - 10 mV and vcm + 20 mV (thd_input_dc) | at most -40 dBc | -40.9 dBc | ff_1v98_m40, -10 mV | thd | extracted analog side |
| f-3dB with 0.5 pF more on vout (f3db_load) | 0.95 to 1.05 MHz | 0.976 to 1.006 MHz | all five | cal | extracted analog side |
| Q rise with 0.5 pF more on vout (q_rise_load) | at most 10% | 3.2 to 6.2% | all five | cal | extracted analog side |
| peaking with 0.5 pF more on vout (peaking_load) | at most 1 dB | at most 0.009 dB | all five | cal | extracted analog side |
| THD at 200 mVpp, 200 kHz, on the transistors (thd_200mvpp, stretch) | at most -40 dBc | -42.8 to -31.5 dBc, three corners not met | all five | thd | extracted analog side |
| THD at 100 mVpp against the design's -46 dBc target (thd_target, stretch) | at most -46 dBc | -54.0 to -44.8 dBc, three corners not met | all five | thd | extracted analog side |
| f-3dB, 20 mismatch samples, within 5% (f3db_mismatch_5pct, stretch until met) | 0.95 to 1.05 MHz | 0.941 to 1.024 MHz, two samples under | tt_1v80_27 | cal | extracted analog side |
| gain from vdd to vout at 100 kHz (supply_gain_100k, reported) | | -36.2 to -30.7 dB | all five | cal | extracted analog side |
| gain from vdd to vout at 1 MHz (supply_gain_1m, reported) | | -32.5 to -28.4 dB | all five | cal | extracted analog side |
| core f-3dB over replica ramp slope, narrow low (corner_to_slope) | 1.072 to 1.158 MHz/(V/us) | 1.094 to 1.136 | all five | core, in `signoff run signoff/hortune_core.toml` | extracted core |
| core f-3dB over replica ramp slope, narrow high (narrow_to_slope) | 0.543 to 0.589 MHz/(V/us) | 0.554 to 0.577 | all five | core, in `signoff run signoff/hortune_core.toml` | extracted core |
| model f-3dB against the transistor biquad, code 11 | at most 3% | 0.09 to 0.33% | all five | model | model and schematic, bias from the extracted DAC |
| Q rise from the fitted mirror pole, code 11 (own row) | at most 6% | 3.98 to 5.43% | all five | model | model |
| THD at 200 mVpp, 200 kHz (stretch) | at most -40 dBc | -45.3 to -34.1 dBc, two corners not met | all five | model | model |
| dynamic range, 10 kHz to 1 MHz noise to the -40 dBc amplitude (stretch) | at least 50 dB | 57.8 to 61.6 dB | all five | model | model |
| self-checking logic testbench, failures | 0 | 0 (32 target codes, 1216 searches, 960 of them around power-down) | none | logic | RTL, Icarus |
| unknown or high-impedance outputs from the first clock edge in reset | 0 | 0 (2408 checks) | none | logic | RTL, Icarus |
| routing and antenna violations | 0 | 0 | none | flow | routed, ORFS sky130hd |
| worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.461 ns (hold) | ss_n40C_1v60 | flow | routed, ORFS sky130hd |
| worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.109 ns (hold) | ff_n40C_1v95 | flow | routed, ORFS sky130hd |

The noise is an estimate from .noise at the calibrated code with the logic stopped, since ngspice has no periodic noise analysis. The model bench runs at code 11, away from every corner's calibrated code. The run ends in SIGNOFF PASS, and so do the runs of signoff/hortune_macro.toml, hortune_analog.toml, hortune_core.toml, hortune_dac.toml and hortune_comparator.toml. The stretch rows print and gate nothing. What stays open is listed at the end of this page and in signoff/pending.

The same run gives, at each corner (extracted analog side):

| Corner | Code | f-3dB | THD | THD at 200 mVpp | Noise | Supply current | Q rise | Supply to vout at 100 kHz, 1 MHz | Narrow f-3dB | Narrow THD at 100 kHz | Narrow noise to 500 kHz | Narrow Q rise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 9 | 0.976 MHz | -51.8 dBc | -40.1 dBc | 79.5 uVrms | 63.4 uA | -0.3% | -35.0, -31.8 dB | 0.496 MHz | -52.0 dBc | 56.6 uVrms | -3.8% |
| ss_1v62_m40 | 9 | 0.998 MHz | -46.0 dBc | -34.3 dBc | 64.7 uVrms | 59.8 uA | -0.7% | -31.2, -28.6 dB | 0.504 MHz | -46.2 dBc | 46.3 uVrms | -4.2% |
| ss_1v62_85 | 25 | 1.001 MHz | -45.2 dBc | -37.4 dBc | 85.8 uVrms | 113.7 uA | -0.9% | -30.7, -28.4 dB | 0.507 MHz | -45.7 dBc | 61.8 uVrms | -4.6% |
| ff_1v98_m40 | 2 | 1.007 MHz | -44.8 dBc | -31.5 dBc | 69.6 uVrms | 38.7 uA | 1.0% | -36.2, -32.5 dB | 0.512 MHz | -44.9 dBc | 49.2 uVrms | -3.0% |
| ff_1v98_85 | 8 | 0.981 MHz | -54.0 dBc | -42.8 dBc | 92.4 uVrms | 62.4 uA | 0.3% | -35.8, -32.0 dB | 0.499 MHz | -55.2 dBc | 65.5 uVrms | -3.5% |

### hortune_macro on its transistors

`signoff run signoff/hortune_macro.toml` (its folder is build/signoff/hortune_macro) runs benches/run_macro.py at the five corners on the extracted macro, with the logic as its routed transistors and no cosimulation. One transient powers up, releases rst_n at 1.25 us with the clock at 10 MHz, lets the macro calibrate, raises pd at 7.8 us with the clock still running, lowers it at 9.3 us and runs on to 11.8 us. The bench reads done, the code, the supply after calibration, the current with pd high from vdd and into iref over the last microsecond of power-down, from 0.5 to 1.5 us after pd rises (iref comes from a pfet mirror on vdd, so a path left open in the pin would be counted), and the settling of vout after pd falls. A second deck then takes .ac on the same netlist with the logic in reset and the nets between the blocks held at the levels that the calibration left, for f-3dB. Its vout carries one transconductor input device, as in the analog side's own trim bench, not the whole next stage of the filter's benches.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|---|
| code | | 10 | 9 | 25 | 2 | 8 |
| f-3dB after calibration (f3db_macro) | 0.95 to 1.05 MHz | 1.003 MHz | 0.993 MHz | 0.997 MHz | 1.006 MHz | 0.980 MHz |
| reset release to done (done_cycles_macro) | at most 64 cycles | 57.52 | 57.53 | 57.53 | 57.51 | 57.51 |
| supply after calibration, logic included (supply_macro) | at most 80 uA at typical | 66.9 uA | 59.8 uA | 114.8 uA | 38.9 uA | 62.7 uA |
| current with pd high (pd_current_typ, pd_current) | at most 1 uA at typical, 5 uA | 0.36 uA | 0.37 uA | 1.53 uA | 0.35 uA | 0.53 uA |
| vout within 1 mV after pd falls (wake) | at most 10 us | 0.74 us | 0.75 us | 0.62 us | 0.94 us | 0.79 us |
| code after wake-up minus before (wake_code) | 0 | 0 | 0 | 0 | 0 | 0 |
| antenna violations (antenna_violations) | 0 | 0 | | | | |

The codes equal those of the filter's cal bench at four corners. At tt_1v80_27 the macro finds code 10 (1.003 MHz) and the cal bench code 9 (0.976 MHz): the replica's ramp ends there within a fraction of a code step of the rounding boundary, so the two benches' transients fall on different sides of it. In revision 6's run, where both benches found code 10 at typical, the macro's supply after calibration was 0.1 uA over the analog side's alone, the logic's leakage and its clock input with the clock gate closed. In power-down the analog side draws 0.03 to 0.15 uA once settled (benches/analog_pd.sp on the extracted analog side in `signoff run signoff/hortune_analog.toml`, 3.5 us after pd) and the logic about 0.07 uA at typical (a transistor transient of its gate-level netlist with the kit's cell SPICE, run once outside the project's benches); the rest is the clock's edges at the logic's input and the nodes still settling in the macro's window, which starts 0.5 us after pd rises (0.31 uA at typical and 1.08 uA at ss_1v62_85 when it started 1 us after, in a revision 6 run before the windows were cut). In revision 6's run, with little else on the machine, a corner's two decks took 5.9 minutes on one core at tt_1v80_27 and 10.2 minutes at ff_1v98_m40, whose faster edges need the most time steps. The figures of the table come from the run on the pair of w=5 l=5, which shared the machine with other runs.

The supply current is bounded at typical only; at ss_1v62_85 the calibration asks for about twice the typical tail current. After revision 6 the input pair went from w=8 l=8 to w=5 l=5, C1 and C1b from ten to nine units, every MIM unit from 22.2 to 23.1 um, and vthr from 1.196 to 1.176 V, with the same mirror, tail, DAC and vcm (doc/failures.md, Lag of the pair's channel in the fitted doublet). Against revision 6 the codes are the same or one lower, the corners read 0.976 to 1.007 MHz against 0.979 to 1.007 MHz, the worst THD at 100 mVpp stays at -44.8 dBc (ff_1v98_m40), the worst noise moves from 91.7 to 92.4 uVrms and the typical supply from 66.9 to 63.4 uA. Q sits at -0.9 to 1.0% over 1/sqrt(2) against 0.0 to 2.3%, and with narrow high at -4.6 to -3.0% against -6.3 to -4.4%. The supply reaches vout through every mirror, at -31 to -36 dB at 100 kHz and -28 to -33 dB at 1 MHz. The tables above come from `signoff run signoff/hortune.toml` on this design, whose spec step took 1062 s on five cores beside other runs, and the whole of `.ci/run` on a clean clone of 64f8d68 with an empty HOME then passed in 21.5 minutes on an otherwise idle machine (spec step of hortune.toml 1110 s, of hortune_macro.toml 1081 s) with the same figures. In revision 6 the whole of `.ci/run`, with hortune_macro.toml and the four small configurations beside the filter's, passed on a clean clone of 9cdfce0 with an empty HOME in 23.2 minutes on an otherwise idle machine (spec step of hortune.toml 1216 s, of hortune_macro.toml 1152 s), and doc/failures.md gives the two slower runs before it.

### Windows of iref, the input DC and the output load

The calibration absorbs iref only within the DAC's range. At 9 and 11 uA every corner calibrates within 0.977 to 1.006 MHz at codes 1 to 28 (rows f3db_iref and code_spare_iref above), so the stated window is 9 to 11 uA. ff_1v98_m40 ends at code 1 at 11 uA, with one code to spare, and ss_1v62_85 at code 28 at 9 uA, with three. The mismatch spread at ss_1v62_85 uses up the room at the top at 9 uA, where six samples of twenty end at code 31 and still read at most 1.033 MHz, since the search rounds to the nearest code:

| Set | Run | f-3dB over 20 samples | Sigma | Mean | Codes | Outside 0.93 to 1.07 MHz |
|---|---|---|---|---|---|---|
| ss_1v62_85 at 9 uA, outside CI | `make mc CORNER=ss_1v62_85 IREF=9u` | 0.941 to 1.033 MHz | 2.32% | 0.995 MHz | 24 to 31 | none: met; six samples end at code 31, with no code to spare |

The filter is DC coupled, so an input DC of vcm + d puts every transconductor at a differential input near d. The thd bench with d from -25 to +25 mV (extracted analog side, outside CI) reads as below: at tt_1v80_27, ss_1v62_85 and ff_1v98_85 from `signoff sim build/sweep_config/hortune.toml thd --samples 0 --at vin_offset=-0.025,-0.02,-0.015,-0.01,0.015,0.02,0.025` on the copy of the configuration without the rows that sweep another parameter, and at the two cold corners from `make input-window`:

| d | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_m40 | ff_1v98_85 |
|---|---|---|---|---|---|
| -25 mV | -43.3 dBc | -39.3 dBc | -41.0 dBc | -35.7 dBc | -46.2 dBc |
| -20 mV | -44.7 dBc | -40.6 dBc | -41.8 dBc | -37.3 dBc | -47.7 dBc |
| -15 mV | -46.3 dBc | -42.0 dBc | -42.6 dBc | -39.0 dBc | -49.3 dBc |
| -10 mV | -48.0 dBc | -43.5 dBc | -43.5 dBc | -40.9 dBc | -50.9 dBc |
| +15 mV | -53.0 dBc | -44.3 dBc | -47.5 dBc | -43.2 dBc | -54.8 dBc |
| +20 mV | -51.5 dBc | -42.8 dBc | -48.0 dBc | -41.3 dBc | -53.8 dBc |
| +25 mV | -50.0 dBc | -41.3 dBc | -48.4 dBc | -39.6 dBc | -52.0 dBc |

The stated window is vcm - 10 mV to vcm + 20 mV, 30 mV wide against revision 4's 20 mV, held by thd_input_dc at both edges at the five corners (-40.9 to -53.8 dBc). It leaves 0.9 dB at ff_1v98_m40, where the pair runs at the least current of any corner and its linear range is smallest, and the -/+25 mV that revision 5 aimed for misses there on both sides and at ss_1v62_m40 on the low side. `make input-window` sweeps d from -25 to +25 mV in 5 mV steps at ff_1v98_m40 and ss_1v62_m40 with the cal and thd benches (run into build/input_window, from a copy of the configuration without the rows that sweep another parameter): THD at 100 mVpp and 200 kHz stays under -40 dBc from -10 to +20 mV at ff_1v98_m40 (-40.9 and -41.3 dBc at the edges) and from -20 to +25 mV at ss_1v62_m40, the gain at 100 kHz stays within -0.24 to -0.14 dB and f-3dB within 0.981 to 1.007 MHz over the whole sweep. The run exits 1, since the points outside the window miss the THD row by design, and it lists them. doc/plots/input_window.png shows that sweep.

The load on vout adds to C2 but not to the replica, so the calibration does not see it. It raises Q more than it lowers f0, so f-3dB hardly moves: with 0.5 pF more than the bench's next stage the corners read 0.976 to 1.006 MHz with a Q rise of 3.2 to 6.2% (rows f3db_load, q_rise_load and peaking_load). With 1 pF more, ff_1v98_m40 reads 1.000 MHz with a Q rise of 11.1%, over the specification's 10% (`signoff sim signoff/hortune.toml cal --corner ff_1v98_m40 --at vout_load=1p`, outside CI). The stated window is one hortune_ota input and up to 0.5 pF more.

### Mismatch

| Set | Run | f-3dB over 20 samples | Sigma | Mean | Outside the window |
|---|---|---|---|---|---|
| tt_1v80_27 (the row) | `signoff run signoff/hortune.toml` | 0.941 to 1.024 MHz | 2.34% | 0.990 MHz | none of 0.93 to 1.07 MHz: met; samples 8 at 0.941 MHz and 12 at 0.949 MHz (both code 9) are under the 0.95 MHz of the own 5% row |
| ff_1v98_m40, outside CI | `make mc CORNER=ff_1v98_m40` | 0.910 to 1.090 MHz | 4.60% | 1.003 MHz | samples 8 and 14 at code 1 (0.910 and 0.926 MHz) under 0.93 MHz and sample 5 at code 3 (1.090 MHz) over 1.07 MHz: not met, listed |
| tt_1v80_27, narrow high, outside CI | `make mc NARROW=1` (narrow bench) | 0.477 to 0.520 MHz | 2.35% | 0.503 MHz | none of 0.465 to 0.535 MHz: met |
| ss_1v62_85 at iref 9 uA, outside CI | `make mc CORNER=ss_1v62_85 IREF=9u` | 0.941 to 1.033 MHz | 2.32% | 0.995 MHz | none of 0.93 to 1.07 MHz: met |

Every set is the extracted analog side with the same fixed seeds. The mismatch draw follows each device's place in the extracted netlist, so a change of the layout draws the samples afresh. The search rounds to the nearest code, and a code step near code 10 is about 2.5% of gm at tt_1v80_27 and about 6.8% near code 2 at ff_1v98_m40, so single samples move by a whole step when their target sits near a boundary. The budget of the spread, term by term, is in doc/design_review.rst (Mismatch budget): the transconductors' gm mismatch is the largest term, and the mirror is most of it, so the mirror's size was chosen between its pole and its matching (doc/failures.md). The shorter pair redrew the core, so the set at tt_1v80_27 is a fresh draw: 0.941 to 1.024 MHz with sigma 2.34%, against 0.942 to 1.030 MHz and 2.41% on revision 6's analog side, 1.90% on revision 5's and 2.40% in revision 4. A sigma from 20 samples is known to about 16%, so the draws agree within about two of those steps. The sets outside CI were run again on this design, and the ff_1v98_m40 set spreads further than before (3.56% on revision 5's analog side, doc/failures.md). The own row that holds the set within 5% misses by two samples and is listed in signoff/pending after four attempts.

### Mirror pole margin

The doublet of each transconductor (pole p, zero 2p) adds excess phase to each integrator and raises Q. The model fits it to the transconductor's transadmittance, so it holds the mirror pole together with the lag of the input pair's channel, which the kit's models carry as the channel's drain-side charge. The model bench measures that share alone: the model biquad's Q with the fitted p against the same biquad with p 1000 times higher. At code 11 the sign-off run reads, and at each corner's calibrated code `make model CORNER=... MODEL_CODE=...` reads (outside CI, schematic biquad without the core's wiring, biased by the extracted DAC):

| Corner | Code 11: pole, Q rise | Calibrated code | Biquad f-3dB there | Pole there | Q rise from the doublet | Margin to 10% |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 26.59 MHz, 4.6% | 9 | 1.078 MHz | 25.05 MHz | 4.59% | 5.4 points |
| ss_1v62_m40 | 27.85 MHz, 4.6% | 9 | 1.131 MHz | 26.31 MHz | 4.57% | 5.4 points |
| ss_1v62_85 | 23.46 MHz, 4.0% | 25 | 1.098 MHz | 27.70 MHz | 4.25% | 5.8 points |
| ff_1v98_m40 | 31.09 MHz, 5.4% | 2 | 1.136 MHz | 21.35 MHz | 5.61% | 4.4 points |
| ff_1v98_85 | 25.05 MHz, 4.9% | 8 | 1.066 MHz | 22.84 MHz | 4.95% | 5.0 points |

The share follows f0/p. The model's biquad has no layout wiring, so it sits 7 to 14% above the extracted analog side's corner at the calibrated code, and the figures above are that much high. The lowest-current corner, ff_1v98_m40 at code 2, keeps 4.4 points to the specification's 10% and meets the design's target of at most 6% at every corner. With revision 5's pair of w=8 l=8 the same runs read 6.15 to 7.80%, and revision 4's mirror read 10.04% at ff_1v98_m40. The whole biquad's Q rise over 1/sqrt(2), which also holds the finite gain that lowers Q, reads -0.9 to 1.0% on the extracted analog side.

### Range crossings, outside CI

`make crossings` adds four corners to a copy of the configuration (build/crossings/hortune.toml) and runs the ota, dac, comparator, replica and cosim benches and the calibrated cal and thd benches at each (extracted analog side, DAC and comparator, run into build/crossings), on the design with the pair of w=5 l=5. `signoff sim --corner` runs every chosen row at those corners in place of the row's own corners (`signoff help spec`), so the supply-current row, which the specification bounds at typical only, is judged at each crossing too. It misses at xff_1v62_85_high (102.0 uA), and the stretch rows thd_200mvpp and thd_target miss at the cold crossings as at the cold corners; the run exits 1, and the target prints those misses before it exits.

| Crossing | Code | f-3dB | f-3dB at 9 and 11 uA | THD | THD at -10 and +20 mV | Q rise | Supply | gm span | PM, worse code | Mirror pole, code 0 | Ramp ratio | Comparator offset | Cosim code error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xss_1v62_m40_typ (ss, 1.62 V, -40 C, passives typical) | 6 | 1.010 MHz | 1.021, 1.024 MHz | -45.4 dBc | -42.3, -42.5 dBc | 0.2% | 50.0 uA | 2.21 | 88.7 deg | 23.52 MHz | 0.838 | 0.24 mV | 0 |
| xff_1v62_85_low (ff, 1.62 V, 85 C, res and cap low) | 9 | 0.991 MHz | 0.991, 1.009 MHz | -53.7 dBc | -50.5, -51.3 dBc | 0.3% | 64.4 uA | 2.11 | 88.8 deg | 20.79 MHz | 0.954 | 0.17 mV | 0 |
| xff_1v62_85_high (ff, 1.62 V, 85 C, res and cap high) | 20 | 0.988 MHz | 0.985, 0.981 MHz | -53.0 dBc | -51.3, -51.4 dBc | -1.4% | 102.0 uA | 2.11 | 89.3 deg | 20.82 MHz | 0.762 | 0.15 mV | 0 |
| xss_1v98_m40_low (ss, 1.98 V, -40 C, res and cap low) | 3 | 1.023 MHz | 1.009, 1.027 MHz | -45.7 dBc | -41.8, -43.0 dBc | 1.0% | 41.5 uA | 2.24 | 88.6 deg | 27.53 MHz | 0.941 | 0.32 mV | 0 |

Every crossing calibrates inside 0.95 to 1.05 MHz, also at the edges of the iref window (codes 2 to 23), and meets every row that these benches print, apart from the supply current above and the two stretch rows. The narrow, noise, tone and mode benches and the mismatch sets were not run at the crossings. The comparator offset here is the nominal one of the extracted comparator, without mismatch.

### The drawn analog side

The analog side is four drawn blocks. Each is drawn by a short Magic Tcl script from the kit's device generators (and, for the comparator and the drivers, the kit's standard cells), and each has a configuration of kind analog that runs DRC (KLayout's deck and Magic's rules), netgen LVS, extraction of capacitance and its own rows on the extracted block at the five corners. `make build` draws all four, and `make layout`, `make layout-dac`, `make layout-comparator` and `make layout-analog` sign off one each.

| Block | Script | Size | Area | Configuration | Own rows, extracted, five corners |
|---|---|---|---|---|---|
| hortune_core | layout/hortune_core.tcl | 438 x 273 um | 119,389 um2 | signoff/hortune_core.toml | corner_to_slope 1.094 to 1.136, narrow_to_slope 0.554 to 0.577 (below); antenna_violations 0 (at most 0) |
| hortune_dac | layout/hortune_dac.tcl | 111.5 x 63.6 um | 7,101 um2 | signoff/hortune_dac.toml | dac_tail_span 4.389 to 4.419 (4.22 to 4.67), dac_carry_step 0.990 to 0.996 units (0.5 to 1.5); antenna_violations 0 (at most 0) |
| hortune_comparator | layout/hortune_comparator.tcl | 18.1 x 29.6 um | 534 um2 | signoff/hortune_comparator.toml | comparator_decision: no wrong decision of 16 at +/-1 mV (at most 0); systematic offset 0.09 to 0.14 mV; antenna_violations 0 (at most 0) |
| hortune_analog | layout/hortune_analog.tcl | 613.5 x 291.4 um | 178,792 um2 | signoff/hortune_analog.toml | trim_low 0.525 to 0.888 MHz (at most 1.00), trim_high 1.045 to 2.007 MHz (at least 1.00); antenna_violations 0 (at most 0); LEF check |

![hortune_analog](doc/plots/analog_layout.png)

*hortune_analog as drawn: the core on the right, and on the left the drivers, the DAC and the comparator below the tracks that join them to the core's bus channel (scripts/plot_gds.py of build/layout/hortune_analog.gds).*

The areas are the sign-off's figures from `signoff run` of each block's configuration, on the extracted layout. DRC reports no violation in any block (density rules are not run), and LVS matches 87 devices and 14 ports in the core, 88 devices and 10 ports in the DAC, 24 devices and 6 ports in the comparator, and 280 devices and 27 ports in hortune_analog. The sign-off's DRC runs no antenna rules, so each block has its own row, antenna_violations, which benches/run_antenna.py takes from Magic's antennacheck after an extraction of the block's GDS (`python3 benches/run_antenna.py CELL` runs it alone after `make build`). It reads 0 in every block.

#### The DAC

Every unit transistor (the 35 of the reference diode, the 8 of the base with its half unit, the rounding half unit and the 31 of the segments) sits in one 9 by 9 array with three spare slots, inside a ring of dummy units tied to vss, at a pitch of 5.0 by 4.85 um with a substrate tap rail under every row. Each group is placed in mirror pairs about the centre, so its centroid is the array's centre, and the 1-unit segment takes the centre unit. The reference diode and the spares have odd counts, so one unit of each sits next to the centre, which moves the reference's centroid by 1/35 of a row pitch. scripts/write_dac.py writes the array's plan (layout/hortune_dac_units.tcl) with the netlist, so the layout and the schematic change together. The summing and copy pfets are 14 fingers of w=6 (drains copy, sum, copy, copy, sum, copy in each half, a dummy at each end), so both centroids sit on the middle finger, and the tail-bias diode is eight fingers of w=16 like every tail in the core. The block's own bench (benches/dac_current.sp) mirrors nbias into one tail at a 0.4 V drain: in `signoff run signoff/hortune_dac.toml` (extracted DAC) at tt_1v80_27 it carries 5.11, 13.55, 14.11 and 22.50 uA at codes 0, 15, 16 and 31.

#### The comparator

Each input device is four fingers of w=4, drawn AABBBBAA between two dummy fingers, which the schematic lists (Xpairdummy), since LVS keeps a dummy whose drain and source are both on tail. The latch, the precharge devices and the two buffers are mirrored about the pair's axis, so ol and or, and xl and xr, see the same wiring; the clock runs down the block's right edge, away from the pair. The buffers and the NOR SR latch are kit cells (inv_1, nor2_1) with three kit tap cells. The block's own bench (benches/comparator_decision.sp) holds inn at vthr and inp 1 mV above it for 8 clock cycles and 1 mV below for 8, stiffly driven. In `signoff run signoff/hortune_comparator.toml` the extracted block's systematic offset reads 0.09 to 0.14 mV at the five corners (-0.01 mV on the schematic at tt_1v80_27, `signoff sim --schematic`), mostly 0.04 fF more on xl than on xr.

#### hortune_analog and its LEF

The core sits at its own origin. To its left, hanging below the level of the core's bus channel, stand the comparator, the DAC and a column of the eleven drivers, each driver a kit tap, inv_1 and inv_2 in one row, with the rows flipped in pairs to share rails. Every pin of a block rises on metal3 from the block's top edge to a metal4 track at one of the channel's levels. done is also joined on metal2 from its driver to the DAC's pin just above the blocks, because its riser alone, which meets only the rounding switch's gate, is over the metal3 antenna ratio. A net into the core (nbias, ramp, thr, rst, az, step, narrow_on, vdd and vss) runs along its own bus level into the core's bus. The nets between the other blocks (code[4:0], done, cmp_clk, cmp, iref) take the levels of core buses that never leave the core on that side. scripts/read_pins.py reads the blocks' pin places and sizes from their GDS for the script. The pins that face the logic are on the left edge: the drivers' inputs on metal2 at their rows, and code[4:0], done, cmp, iref, vdd and vss on metal4. vin, vout, vcm, vcal and vthr leave on the right edge, on metal4 along their core buses. The corner above the left-hand blocks (about 170 by 150 um) holds nothing.

Magic writes the LEF (`lef write -hide`) into build/layout/hortune_analog.lef: a block of 613.54 by 291.415 um with its 27 pins and one obstruction over the rest of each layer. The sign-off's lef check finds every pin on its own net's metal and no metal outside a pin or an obstruction. The power-down devices sit above the DAC, and the pd driver and the gated rst and cmp_clk rows join the driver column; pd enters on metal4 at y = 40 um on the left edge, and every other pin kept its place. `signoff run signoff/hortune_analog.toml` adds one row for them, on the extracted block: the current with pd high, from vdd and into iref from a pfet mirror on vdd, over the last microsecond of a 5 us transient at code 10 with lcmp_clk held high (benches/analog_pd.sp), 0.036 to 0.155 uA at the five corners against at most 5 uA. With pd low the series switch drops 14.5 mV at 11 uA at ss_1v62_m40.

#### hortune_macro

layout/hortune_macro.tcl reads hortune_analog's GDS and the routed logic, places the analog side at its own origin and the logic 14 um to its left, its top edge 5 um below the lowest of the analog side's logic pins, and joins them. The flow places the logic's twelve pins toward the analog side on its top edge, 4.6 um apart on metal2 (flow/io_pins.tcl), so each net is one metal2 riser from the logic's top edge and one metal3 track from the analog side's pin (metal4 for cmp and pd), and no two nets share a layer where they cross. clk and rst_n stay on the logic's left edge, which is the macro's. iref, narrow, pd, code[4:0], done, vdd and vss run on metal4 from the analog side's left edge to the macro's, above the logic. Two metal5 risers in the gap join the logic's supply stripes to the vdd and vss tracks. A kit diode (0.45 x 0.45 um) guards narrow's driver, since the 79 um track to the macro's edge ends on one inv_1 gate (doc/failures.md). scripts/copy_logic_gds.py flattens the routed logic into one cell, with metal under its pins and labels named as the gate-level SPICE, and the script reads it read-only, so the logic goes out exactly as the flow wrote it.

The macro's schematic (build/layout/hortune_macro.spice) is circuits/hortune_macro.spice, the analog side's schematic and the logic's gate-level netlist with supply pins, which flow/run_flow.py writes from the final database with OpenROAD's `write_verilog -include_pwr_gnd` and scripts/write_logic_spice.py types out as SPICE, VPWR and VPB on vdd, VGND and VNB on vss. Fill and tap cells hold no devices and are left out. `signoff run signoff/hortune_macro.toml` (kind analog) signs off the macro alone: the kit's KLayout DRC deck and Magic's rules pass on the whole macro, so on the logic's GDS too, LVS matches every transistor of the logic and the analog side (1845 devices once parallel ones are merged, and 18 ports), and the lef check passes on build/layout/hortune_macro.lef (692.59 by 326.675 um, 18 pins).

#### The core

`make layout` draws hortune_core with layout/hortune_core.tcl (Magic, the kit's device generators, one script that places and routes), then runs `signoff run signoff/hortune_core.toml`: DRC, netgen LVS, extraction of capacitance, and the core bench on the extracted netlist at the five corners. The five transconductors stand side by side in one orientation with dummies at the ends; each input pair (four fingers) and each mirror (four fingers) is interdigitated ABBA. Every MIM unit of C1, C2, C1b, C2b, Crep, Caz and the thr capacitor sits in one 10 by 4 array with a ring of dummy units, so that Crep and the bank units see the surroundings of a filter unit; four spare slots are drawn as units tied to vss. The banks take three columns of their own and column 0's two former spare slots, where no v1 lane runs beside the thr lane. The two bank switches stand at the end of the switch row. Each switch gate's metal3 vertical hops over a short gap on metal4 just above the gate contact, so that the vertical's metal3 is not joined to the small gate before metal4 is made.

| Check | Result |
|---|---|
| DRC (Magic, the kit's rules) | 0 errors; density rules are not run |
| Antenna (Magic's antennacheck, own row) | 0 violations |
| LVS (netgen) | match, 87 devices and 14 ports |
| Area | 119,389 um2 (438 x 273 um) |
| corner_to_slope (core bench, narrow low, extracted) | 1.111 tt_1v80_27, 1.111 ss_1v62_m40, 1.094 ss_1v62_85, 1.136 ff_1v98_m40, 1.110 ff_1v98_85 |
| narrow_to_slope (core bench, narrow high, extracted) | 0.564, 0.563, 0.554, 0.577, 0.565; narrow over wide f-3dB 0.506 to 0.509 |
| the same two on the schematic (`signoff sim --schematic`, outside the sign-off) | 1.084 to 1.123 and 0.536 to 0.553 |

Each row's limits are the extracted envelope widened by 2% on each side; they guard the ratio that the layout's parasitics disturb, since the calibration sets the replica's slope and the filter follows through that ratio. The banks moved corner_to_slope down from the 1.062 to 1.126 of the core without them, so its limits were derived again (doc/failures.md). Revision 5's shorter mirror moved both rows down by about 1.5% (1.039 to 1.096 and 0.521 to 0.550 in revision 4), and their limits were derived again by the same rule from the new envelope: 1.004 to 1.099 and 0.506 to 0.557. The shorter pair and the nine-unit C1 then moved both rows up by about 5%, and their limits were derived again: 1.072 to 1.158 and 0.543 to 0.589.

Extracted wiring, summed from the coupling capacitors of the extracted netlist that `signoff run signoff/hortune_core.toml` writes (build/signoff/hortune_core/netlists/hortune_core.spice), total to every other net, as read on revision 4. The schematic's former estimates were removed from the drawn blocks; revision 2 is the core before the banks. Revision 5 changed the inside of the transconductor columns and the switch gates' verticals, the shorter pair changed them again and grew every MIM unit, and the tables were not summed again.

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

The nets between the blocks, summed in the same way from the extracted netlist that `signoff run signoff/hortune_analog.toml` writes (build/signoff/hortune_analog/netlists/hortune_analog.spice), against the estimated wire loads that the drawn blocks dropped and against the core alone:

| Net | Schematic estimate, removed | Core alone | Extracted in hortune_analog | Of which to vss | Other large parts |
|---|---|---|---|---|---|
| nbias (DAC to the five tails) | 20 fF | 216 fF | 274 fF | 164 fF | 18 fF to vcm |
| iref (pin to the reference diode) | 5 fF | | 192 fF | 123 fF | 30 fF to the DAC's base |
| ramp (replica to comparator inp) | 1 fF at the comparator | 148 fF | 185 fF | 142 fF | 9 fF to vdd, 7 fF to inn |
| thr (threshold to comparator inn) | 1 fF at the comparator | 149 fF | 196 fF | 129 fF | 13 fF to vin |
| code0 to code4 (drivers to the DAC) | 5 fF each | | 20 to 24 fF each | 6 to 9 fF | 5 to 7 fF to each neighbouring code line |
| done (driver to the DAC and the pin) | 25 fF | | 35 fF | 17 fF | 8 fF to code4 |
| cmp_clk (driver to the comparator) | 7 fF | | 37 fF | 14 fF | 7 fF to cmp |
| cmp (comparator to the pin) | 6 fF | | 30 fF | 10 fF | 7 fF to cmp_clk |
| rst, az, step (drivers to the core's switches) | 5 fF each | 93, 73, 34 fF | 157, 134, 105 fF | 46, 51, 39 fF | 23 fF between rst and az |
| narrow_on (driver to the bank switches) | 5 fF | 25 fF | 100 fF | 51 fF | 18 fF to c1b |

The ramp and thr lanes to the comparator add 37 and 47 fF, about 2% of their two-unit capacitors. The drivers' code and control lines carry a few fF from line to line and a driver's output holds each at a rail, so the coupling moves no bias. The nets into the core run the length of the core's bus channel, so rst, az, step and narrow_on carry about 70 fF more than the core alone.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| dac_segment_weight: the 16-unit DAC segment written as 6 units in scripts/write_dac.py | tests/faults/dac_segment_weight.patch | spec:gm_span in `signoff run signoff/hortune.toml`, once the build writes the netlist and the array's plan again and redraws the DAC (LVS still matches) |
| c1_unit_open: one C1 unit's top plate left unconnected in the layout | tests/faults/c1_unit_open.patch | lvs:hortune_core in `signoff run signoff/hortune_core.toml` |
| comparator_clock_riser: the comparator's precharge clock dropped straight down beside the xr riser, in place of down the block's edge; DRC and LVS pass, and the extraction couples 1.68 fF from clk onto xr against 0.40 fF onto xl | tests/faults/comparator_clock_riser.patch | spec:comparator_decision in `signoff run signoff/hortune_comparator.toml` (8 wrong decisions of 16 at every corner) |
| bank_size: C1b left at ten units when C1 went to nine, drawn and written alike, so LVS passes | tests/faults/bank_size.patch | spec:narrow_to_slope in `signoff run signoff/hortune_core.toml` (0.523 to 0.545, four corners under 0.543) |
| ota_mirror_length: the transconductor's mirror written l=4 for l=1.5 | tests/faults/ota_mirror_length.patch | spec:mirror_q_rise (the model bench fits a lower pole, and its Q rise reads 10.9 to 15.7%) |
| mirror_revision4: every transconductor's mirror written and drawn at w=24 l=2, its size before revision 5, so LVS passes | tests/faults/mirror_revision4.patch | spec:mirror_q_rise, after the build redraws the core (5.6 to 7.8% at code 11, four corners over 6%) |
| pair_long_channel: every transconductor's input pair written and drawn at w=8 l=8, its size before it was shortened, so LVS passes | tests/faults/pair_long_channel.patch | spec:mirror_q_rise, after the build redraws the core (5.9 to 7.7% at code 11, four corners over 6%) |
| sar_bit_decision: hortune_sar stores cmp in place of ~cmp | tests/faults/sar_bit_decision.patch | spec:logic_bench (1216 failures) |
| reference_switch_gate: the series switch of the iref pin has its gate on vdd in place of pdb, in schematic and layout alike, so LVS passes; in power-down the diode's pull-down then shorts the pin | tests/faults/reference_switch_gate.patch | spec:pd_current in `signoff run signoff/hortune_analog.toml` (10.04 to 10.21 uA, the whole of the mirror's current) |
| macro_pin_map: the macro script's pin map joins the logic's az and step to each other's analog pins, the schematic right | tests/faults/macro_pin_map.patch | lvs:hortune_macro in `signoff run signoff/hortune_macro.toml` |
| macro_az_step: the logic's az and step joined to each other's analog pins in the macro, in schematic and layout alike, so LVS passes | tests/faults/macro_az_step.patch | spec:supply_macro in `signoff run --release signoff/hortune_macro.toml` only: the search keeps every bit and ends at code 31, which draws 135.3 uA at tt_1v80_27 and reads 1.409 MHz (`signoff sim signoff/hortune_macro.toml macro --corner tt_1v80_27` on a patched copy). It was caught in the macro's sign-off runs while revision 6 was built, by f3db_macro at the five corners and then by supply_macro at typical, but its transient lengthens CI by its own time, so it runs at release |

Each patch is applied by the sign-off tool to a copy of the project, and its first lines say that it is a deliberate test bug.

### The logic and its flow

tests/logic/hortune_sar_tb.sv runs hortune_sar around a behavioural replica and comparator (tests/logic/hortune_replica_model.sv: the ramp grows by 9 + code units a cycle of integration, and the comparator decides 10 ns after cmp_clk rises). For every target code from 0 to 31 it checks the found code, that done rises within 64 cycles of reset release and stays, that the code holds after done, and that a reset at eight points of a search restarts it cleanly. It then raises pd in every phase of a bit, after done, with a reset while pd is high, and for less than one clock period, and checks that the code and done hold through power-down, that an interrupted search starts again from its first bit and ends at the right code, and that no clock edge reaches a flop in power-down or after done. tests/logic/hortune_sar_reset_tb.sv counts every unknown or high-impedance output in Icarus from the first clock edge with rst_n low onward. `make logic-bench` runs both, and `verilator --lint-only -Wall` reports nothing on the RTL.

flow/run_flow.py takes rtl/hortune_sar.sv through the stock OpenROAD-flow-scripts flow on sky130hd (read with read_slang, a 70 x 70 um die, the pins placed by flow/io_pins.tcl for the macro, the clock tree on the gated clock alone, and clkdlybuf4s15_1 left out since Magic's rules reject it), repairing at the slow and fast corners. It then counts the detailed router's violations and check_antennas on the final design, and times the routed design with its extracted SPEF in OpenSTA one corner at a time (ss_n40C_1v60, which a register-to-register test showed slower than the ss library at 100 C, and ff_n40C_1v95) with a 5% derate on cells and nets. The hold check from rst_n into its two-flop synchroniser is cut, and recovery keeps its 20 ns budget. Both corners use the flow's one nominal RC extraction. It also writes the gate-level netlist with supply pins from the final database (6_final_pwr.v). The flow's own `make lvs` fails as installed, so it is not run; the block's GDS is checked by the DRC and LVS of hortune_macro, and once alone, before it was joined, with a scratch configuration of kind analog that is not committed: the kit's KLayout deck (feol, beol and offgrid) found 0 items and Magic's full rules no error, and LVS matched 1564 devices and 16 ports. `make flow` runs the script, `make logic-macro` runs it into build/flow and writes build/flow/hortune_sar.spice and hortune_sar.gds for the macro, and `make flow-image` draws doc/flow_layout.png.

## Getting started

You need the tools of this machine (ngspice 45, Verilator, the SKY130 kit in $PDK_ROOT) and the sign-off command `signoff`, which the project uses and does not contain. Two commands do all the set-up:

```
make setup typ      # install the Python packages, build the logic, run the typical corner
make setup check    # the same set-up, then the tests and the whole sign-off
```

`make typ` prints the trim code, the -3 dB frequency and the THD at tt_1v80_27, from a copy of the configuration without the rows that sweep iref, the input DC, the load or the amplitude, so it runs the typical point alone (two transients) on every core of the machine. `make corners CORNER=ss_1v62_m40` runs every bench at one corner. `make mc` runs the mismatch set at typical, `make mc CORNER=ff_1v98_m40` at another corner, `make mc NARROW=1` the narrow bench over the same samples, and `make mc CORNER=ss_1v62_85 IREF=9u` the cal bench at another reference current. `make input-window` sweeps THD and gain against the input's DC level from -25 to +25 mV at ff_1v98_m40 and ss_1v62_m40. `make layout`, `make layout-dac`, `make layout-comparator`, `make layout-analog` and `make layout-macro` draw a block and sign it off alone, and `make crossings` runs the range crossings. `make model CORNER=...` fits and compares the model at one corner (MODEL_CODE=N for another code than 11), and `make sweep` records THD against amplitude and long spectra on the model at the five corners into doc/sweep. `make logic-bench` and `make flow` run the logic's testbench and flow alone, and `make plots` redraws the datasheet plots from the last sign-off run and the runs of `make mc CORNER=ff_1v98_m40`, `make mc NARROW=1` and `make input-window`. `make test` runs the tests of the measurement code alone. `make build` builds the logic's library, compiles the model, draws the four analog blocks, runs the flow for the routed logic and draws hortune_macro, with the LEFs in build/layout/hortune_analog.lef and build/layout/hortune_macro.lef. scripts/write_dac.py writes circuits/hortune_dac.spice and layout/hortune_dac_units.tcl, which are committed; run it after you change the DAC's unit counts.

The project needs the sign-off command `signoff` and does not contain it. `make check` runs `signoff run` on each configuration in signoff/: hortune.toml (the filter, kind models), and hortune_macro.toml, hortune_analog.toml, hortune_comparator.toml, hortune_core.toml and hortune_dac.toml (the drawn blocks, kind analog). Three streams share the machine: hortune_macro.toml on MACRO_JOBS cores (5 unless you set it), since its five transients on the logic's transistors are the longest runs, the four small configurations of the drawn blocks one after another on two cores, and hortune.toml on all. The first two write build/check_macro.log and build/check_blocks.log, which follow the filter's report, and `make check` fails if any configuration does. Only SIGNOFF PASS, the last line of `signoff run`, means signed off. A row listed in signoff/pending that fails ends the run in SIGNOFF OPEN.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| cal | benches/run_filter.py: calibration transient, then .ac with the drivers' inputs tied to the found code, and a second .ac from the supply with the input quiet; a row's `at` sets iref, the input DC (vin_offset) and a capacitance added on vout (vout_load) | code, f3db_mhz, cycles, gain_100k_db, peaking_db, q_rise_pct, idd_ua, offset_mv, supply_gain_100k_db, supply_gain_1m_db |
| thd | calibration, then a 200 kHz transient at the found code, 100 mVpp unless a row's `at` sets thd_vpp | thd_dbc |
| noise | calibration, then .noise at the found code | noise_uvrms |
| tone | calibration, then a 1 MHz sine against .ac at the found code | error_db |
| narrow | calibration with narrow high from power-up, then .ac, .noise to 500 kHz and a 100 kHz, 100 mVpp transient at the found code | code, f3db_mhz, gain_50k_db, peaking_db, q_rise_pct, noise_uvrms, thd_dbc |
| mode | calibration with narrow low, narrow raised 9 us after power-up, a 20 mVpp tone at 500 kHz from 20 us, then the narrow .ac at the found code | code_change, settle_us, tone_error_db, ac_f3db_mhz, settled_f3db_mhz (the .ac corner scaled by the tone's gain against the .ac gain) |
| ota | G4 loaded as in the biquad, loop broken for AC, at codes 0 and 31, and the operating point of a copy with its output held at vcm | pm_deg and mirror_pole_mhz (the worse code), gain_db, the tail and mirror nodes (tail_code0_v, tail_code31_v, mirror_code0_v, mirror_code31_v), and each figure per code |
| dac | gm of one transconductor at codes 0, 1, 10, 11, 12, 30 and 31 | gm_span, step_low_pct, step_mid_pct, step_high_pct |
| dac_current | benches/dac_current.sp in signoff/hortune_dac.toml: the DAC alone, nbias mirrored into one tail at a 0.4 V drain, codes 0, 15, 16 and 31 with done high | tail_span, carry_step, tail0_ua, tail15_ua, tail16_ua, tail31_ua |
| comparator | slow ramp on the real ramp capacitor, thr floating on its own | offset_mv, kick_mv, kick_shift_mv, idd_ua |
| decision | benches/comparator_decision.sp in signoff/hortune_comparator.toml: the comparator alone at a 10 MHz clock, inp 1 mV above then below inn at vthr, stiffly driven, then a slow ramp | wrong, low (low decisions over the ramp), offset_mv |
| trim | benches/analog_trim.sp in signoff/hortune_analog.toml: hortune_analog alone with the logic side tied as after done, .ac at codes 0 and 31, narrow low | f3db_code0_mhz, f3db_code31_mhz |
| pd | benches/analog_pd.sp in signoff/hortune_analog.toml: hortune_analog alone at code 10 with lcmp_clk held high, pd raised at 0.5 us, iref from a pfet mirror on vdd, means over the last microsecond of 5 us | supply_ua (vdd and iref together), dut_ua, pin_ua, iref_v, switch_mv |
| macro | benches/run_macro.py in signoff/hortune_macro.toml: the extracted macro with the logic as transistors, calibration, pd high from 7.8 to 9.3 us with the clock running, wake-up to 11.8 us, then .ac at the found code with the nets between the blocks held | code, cycles, f3db_mhz, idd_ua, pd_ua, wake_us, code_change |
| cosim | the logic with a forced comparator pattern | code_error, cycles, idd_driver_na |
| replica | one bit of the sequence at a fixed code | ramp_height_mv, ramp_ratio, start_level_mv, az_residue_mv |
| core | benches/core.sp in signoff/hortune_core.toml: the core alone at a fixed bench bias, .ac of the biquad with narrow low and high, and one replica integration | f3db_per_slope, f0_per_slope, narrow_f3db_per_slope, narrow_ratio |
| model | benches/run_model.py: hortune_ota block runs at code 11, the Verilog-A fit, and the model biquad against the transistor biquad | f3db_error_pct, mirror_q_rise_pct, thd_200mvpp_dbc, dynamic_range_db, and every fitted parameter |
| antenna | benches/run_antenna.py CELL in each drawn block's configuration: Magic reads the block's GDS, extracts it and runs antennacheck; the bench fails if Magic does not finish the check or prints a line about antennas that it cannot read | violations |
| logic | benches/run_logic.py: the self-checking testbench and the reset test in Icarus | failures, reset_unknowns |
| flow | flow/run_flow.py: the stock ORFS flow on sky130hd and OpenSTA at two corners | violations, slack_slow_ns, slack_fast_ns |

The measurement code is the Python package `measure` (THD, integrated noise, response figures, settling time, worst-corner pick), with its tests under tests/. It reads ngspice's binary rawfiles through spicelib's RawRead and refuses ASCII rawfiles, on which spicelib 1.6.4 does not return. One test case is a listed miss, marked as an expected failure: spicelib does not notice a renumbered variable line.

## Documents

doc/datasheet.md is the user's guide, with its plots in doc/plots. doc/design_review.rst holds the findings of the reviews of the plan, of the first circuit, of revision 2, of the plan for revisions 3 and 4, of revision 4 and of the plans for revisions 5 and 6, with the run that covers each, and the budget of the mismatch spread. doc/failures.md keeps each design failure with its cause and fix. doc/sweep holds the model's THD sweep and spectra.

The sizing of the transconductor follows *Analysis and Design of MOS Differential Amplifier* (technical report, October 2016), section Design of Differential Amplifier: tail current from gm and slew, output resistance from gain, mirror W/L from the upper common-mode limit and tail W/L from the lower one. The mirror pole follows its section Frequency Response.

## Open items

These stay open, and signoff/pending lists each with its figure:

- thd_200mvpp_model and thd_200mvpp: THD at 200 mVpp misses -40 dBc at the cold corners on the model (worst -34.1 dBc at ss_1v62_m40, code 11) and on the transistors (worst -31.5 dBc at ff_1v98_m40); the stack leaves no room for more overdrive (design section above, doc/failures.md).
- thd_target: THD at 100 mVpp misses the design's -46 dBc target at three corners (worst -44.8 dBc at ff_1v98_m40); the specification's -40 dBc is met everywhere.
- input_window: the input DC window is vcm - 10 mV to vcm + 20 mV, short of the -/+25 mV aimed for.
- f3db_mismatch_5pct: two of the 20 mismatch samples read 0.941 and 0.949 MHz, under the 0.95 MHz of the own 5% row.
- mismatch_ff: the mismatch set at ff_1v98_m40, outside CI, reads 0.910 to 1.090 MHz, with three samples outside the 0.93 to 1.07 MHz of the locked row's window.
- rawfile_variable_index: one test of the rawfile reader is a listed expected failure (see Benches).
