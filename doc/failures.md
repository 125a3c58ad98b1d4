# Design failures

Each entry is a failure met while the first-cut circuit was brought up, with its cause and the fix. Figures are from the schematic (estimated wire loads, no layout), from the runs named in each entry.

## Tail in triode at ss_1v62_85

The dac bench gave a gm span of 1.87 at ss_1v62_85 (limit 1.9), with the step from code 30 to 31 only 0.6% of gm. An operating point at code 31 showed the tail of the transconductor at 0.158 V against a Vdsat of 0.185 V. The input pair needs 0.74 V of Vgs there, so the tail (W/L of 2) was pushed into triode and the top codes added little current.

Fix: the tail and the bias diode became W/L of 16 (w=32 l=2), which keeps Vdsat near 0.12 V at 10.5 uA.

## Q 8% high at typical

The first biquad, with C1 of four units and C2 of two, gave Q = 0.767 at tt_1v80_27 in an .ac run at a fixed code. The gate capacitance of G2, G4 and the next stage sits on vout and raises C2 by about 0.2 pF, and the mirror pole adds about 3%.

Fix: C1 has a fifth unit, so Q is 0.706 at tt_1v80_27 and the q_rise row reads -0.5% after calibration.

## Transmission gates off at mid-rail

The first cal run at every corner railed at code 31 at ss_1v62_m40 and read 1.38 MHz. The replica bench showed a ramp of only 124 mV at code 16 there. A standard-Vt gate conducts about 800 kohm at 0.85 V with a 1.62 V supply at -40 C, so the step at node x and the auto-zero did not settle.

Fix: the gate uses nfet_01v8_lvt and pfet_01v8_lvt (16 kohm at the same point), and node x is driven through eight gates a side. The ramp at code 16 is now 423 mV at ss_1v62_m40.

## THD at the limit at ff_1v98_m40

With an input pair of w=5 l=8, the thd bench read -40.04 dBc at ff_1v98_m40 at code 4 (limit -40). The third harmonic dominated, since the pair runs near weak inversion at the low current that ff needs.

Fix: the pair became w=4 l=8, so it carries more current for the same gm. To keep the trim span, the base segment went from 11 to 9 units and the unit current from 0.179 to 0.263 uA. The worst THD is now -42.9 dBc at ff_1v98_m40.

## Trim range not centred

With the base of 11 units, ss_1v62_85 railed at code 31 in the cal run while ff_1v98_m40 sat at code 3. The needed tail current spans about 3.3 to 1 over the corners, so a 3.8 to 1 DAC has little margin at either end.

Fix: a base of 9 units (4.4 to 1 in current) and a reference diode of 38 units. The codes now run from 2 (ff_1v98_m40) to 24 (ss_1v62_85), and the typical corner lands at code 10.

## Corner frequency 3% high everywhere

vthr of 1.284 V was taken from the replica bench's ramp at the code that gave 1.0 MHz in an .ac run of an earlier sizing (input pair w=5, no fifth C1 unit). After the pair and C1 changed, the cal run read 1.024 to 1.046 MHz at the five corners with the same vthr.

Fix: vthr was lowered to 1.275 V, which places the rounding on both sides of 1.00 MHz. The five corners now read 1.004 to 1.030 MHz.

## Transconductor gain below the plan

The ota bench reads 40 dB of gain at every corner, where the plan asks for 50 dB for the replica's sake. The nfet_01v8_lvt output conductance has a floor near Id/17 V for any length (sweeps at 1.95 uA from L = 2 to 16 um), and the five-transistor pair allows no cascode.

Not fixed. The replica loses about 3.5% of its ramp to the droop, the typical part of which is taken into vthr. Its spread over the corners is inside the calibrated results, which read 1.004 to 1.030 MHz at the five corners.

## f-3dB spread over the mismatch set

### Attempt 1: first circuit

The 20 mismatch samples of the cal bench at tt_1v80_27 read 0.851 to 1.084 MHz (sigma 5.3%), and three fall outside 0.93 to 1.07 MHz. The PMOS mirror runs in weak inversion (Vsg near Vth at 2 uA, needed for the upper input limit at ss_1v62_m40), so its current mismatch is about 5%. A transconductor whose mirror is off by a fraction d has its gm off by about d/2, and f-3dB depends on g2 + g3 - g4 - g5 in relative terms, so its sigma is close to d. An .ac run of the biquad at a fixed code gave a gm sigma of 2.6%. The same run with a mirror of four times the area gave 1.8%, and larger tails or input pairs changed little.

Not fixed in that circuit. A larger mirror lowers the mirror pole in proportion to its area, so the fix must trade the Q rise against the mismatch, or raise the mirror current.

### Attempt 2: twice the current and capacitance

A fixed-code probe (f-3dB of the biquad at code 10 over the gm of a separate G5 copy on the same bias, 20 samples at tt_1v80_27, run with `signoff sim --samples 20` on a scratch configuration) was used to choose the sizes. It gave a sigma of 3.85% on the first circuit. At twice the current, with every capacitor doubled, it gave:

| Pair | Mirror | Tail | vcm | Probe sigma | Mirror pole at tt, code 11 |
|---|---|---|---|---|---|
| w=11.3 l=11.3 | w=24 l=2 | w=128 l=4 | 0.90 V | 1.24% | 12 to 13 MHz |
| w=8 l=8 | w=8 l=2 | w=128 l=4 | 0.90 V | 1.29% | 23 to 26 MHz |
| w=8 l=8 | w=24 l=2 | w=128 l=4 | 0.85 V | 1.40% | 18 to 20 MHz |
| w=8 l=8 | w=48 l=4 | w=128 l=4 | 0.85 V | 0.82% | 6 to 7 MHz |
| w=16 l=16 | w=24 l=2 | w=128 l=4 | 0.85 V | 1.10% | 8 to 9 MHz |
| w=8 l=8 | w=24 l=2 | w=128 l=2 | 0.85 V | 1.52% | 17 to 19 MHz |

The mirror's length matters more than its area at l=2, and a larger pair loads the mirror node and lowers the pole. The pair w=8 l=8 and mirror w=24 l=2 were kept, with the mirror pole above 8.5 MHz at code 0 at every corner. Its input limit at ss_1v62_m40 required vcm to move down from 0.90 V.

The first whole calibration of this point (vcm 0.85 V, 20 samples at tt_1v80_27) read 0.905 to 1.035 MHz (sigma 3.8%), two outside. The samples that ended at code 7 read 0.905 to 0.97 MHz, because the 7 to 8 carry of the DAC (units of w=1 l=2) was off by more than a step in those samples. DAC units of 16 um2 then gave 0.922 to 1.042 MHz (sigma 2.9%, one outside). A fixed-code breakdown of that run (the analysis deck of each sample at code 8, with a transient of one replica integration) gave a sigma of 1.67% for the filter's f-3dB, 1.47% for the replica's ramp height and 0.54% for its start level, with a correlation of 0.26 between filter and replica.

### Attempt 3: bias line, common mode and DAC centre

The runs of attempt 2 left the bias line slow (next entry), the mirror side of the pair short of headroom at ss_1v62_m40 (review case V1) and the typical code at 8, where a code step is about 4% of f-3dB. The tail and its bias diode became w=128 l=2 with the diode carrying a full tail current, vcm moved to 0.82 V, and a reference diode of 47 units placed the typical code at 14.

The cal bench over the 20 samples at tt_1v80_27 (`signoff sim signoff/hortune.toml cal --corner tt_1v80_27`, schematic) read 0.944 to 1.053 MHz, sigma 2.46% around a mean of 0.995 MHz, and every sample was inside 0.93 to 1.07 MHz. The row was met on the schematic, with a margin of 1.4% at the low end.

On the extracted core, after the DAC and vthr were re-centred for it (entry below), the same set (`make mc`, run into build/mc/tt_1v80_27) read 0.936 to 1.058 MHz, sigma 2.77% around a mean of 0.982 MHz, every sample inside: the row is met with 0.6% to spare at the low end. The mean sits 1.8% under the five corners' average, since the search keeps the last code whose ramp stays under thr and so rounds down by half a step on average; vthr was not moved for it, because the highest sample (1.058 MHz, sample 13, code 13 where the others end at 9 to 11) would then leave the window. The same 20 samples at ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`, outside CI) read 0.954 to 1.105 MHz, sigma 3.77% around 1.008 MHz, with sample 13 outside at code 4: there a code step is 5.3% of gm, so rounding alone spans about 5%. That set is not met and is listed in signoff/pending.

### Attempt 4: rounding and the redrawn core

With rounding, the unit DAC, the narrow banks and a 35-unit reference diode, the first whole sign-off at vthr 1.183 V (`signoff run signoff/hortune.toml`) missed the row: 0.9296 to 1.0046 MHz, sample 13 at code 9 under 0.93 MHz. At vthr 1.187 V the same sign-off reads 0.957 to 1.005 MHz, sigma 1.60% around a mean of 0.982 MHz, every sample inside: the row is met. The entries on rounding and on vthr below give the steps.

## DAC carries off by more than a step

In the first whole calibration at twice the current, every sample that ended at code 7 read 0.905 to 0.97 MHz, against 0.99 to 1.04 MHz for code 8. The DAC units were w=1 l=2 (2 um2 in weak inversion), about 7% each, so the 8-unit segment differed from the 7 units below it by more than one unit in several samples.

Fix: units of w=2 l=8, later w=1 l=4 (4 um2 at a W/L of 1/4, about 2.5% a unit), which keeps the carry error near a tenth of a step.

## Bias line too slow for the first trial

With tails of w=128 l=4 over a diode of half their size, calibration read 1.141 MHz at ss_1v62_m40 (code 16) and 0.819 MHz at ss_1v62_85 (code 15), while the other corners were within 2%. The compare levels of each trial showed the first trial wrong: the ramp at code 16 was 66 mV low at ss_1v62_m40 and 16 mV high at ss_1v62_85, and nbias was still moving by 50 to 60 mV during the first auto-zero. The six gates on nbias held about 17 pF against the diode's gm at 4.5 uA, a time constant near 160 ns, and the reference diode (l=8 units, about 8 pF on iref) was still charging after power-up.

Fix: the tail-bias diode carries a full tail current (pfet copy of 2:1), the tails are w=128 l=2, and the DAC units are l=4. nbias now settles in about 40 ns. The five corners then read 0.992 to 1.028 MHz.

## Next-stage load counted in the supply current

The cal bench took the supply current from the one source that also fed the next-stage transconductor on vout. Once the tail grew to w=128, its bench bias (a w=24 l=2 diode at 4 uA) gave it 21 uA, and the supply current read 76.4 uA at tt_1v80_27. The first circuit carried the same error, about 5 uA.

Fix: the next stage has its own supply, which follows vdd, and its bias diode is the size of a tail at 9 uA. The supply current at tt_1v80_27 now reads 57.2 uA.

## Mirror side short of headroom at ss_1v62_m40

With vcm at 0.85 V, the review of the changed plan (case V1) found the input device on the mirror side 39 mV from triode at ss_1v62_m40 with its input at vcm + 50 mV, and a biquad THD of -41.5 dBc there, mostly second harmonic. The thd bench read -42.0 dBc at ss_1v62_m40.

Fix: vcm moved to 0.82 V, and the tail went to a W/L of 64 so that ss_1v62_85 keeps its lower limit at code 31. The thd bench reads -44.1 dBc at ss_1v62_m40 and -43.0 dBc at ff_1v98_m40 on the schematic.

## Extracted core: codes four higher and ss_1v62_85 at the top code

The first calibration on the extracted core (`signoff sim signoff/hortune.toml cal thd --samples 0` at the five corners, reference diode of 47 units, vthr 1.195 V) ended at codes 18, 17, 31, 7 and 16 (tt_1v80_27, ss_1v62_m40, ss_1v62_85, ff_1v98_m40, ff_1v98_85) and read 1.034, 1.044, 0.947, 1.041 and 1.031 MHz; the schematic had ended at 14, 14, 29, 5 and 12. The drawn wiring adds 575 fF to v1 (5.8% of C1), 273 fF to vout (6.8% of C2) and 146 fF to ramp (7.3% of Crep), and 255 fF on inn divides the 50 mV step that Caz passes to G5. So the replica's slope falls by more than the filter's f0: the core bench's f-3dB over ramp slope reads 1.062 to 1.126 extracted against 1.025 to 1.073 on the schematic, 3.6 to 4.9% higher at each corner. The calibration then asks for more current everywhere, ss_1v62_85 runs out of code, and the others land about 4% high.

Fix: vthr went to 1.183 V for the ratio, and the reference diode to 37 units (0.270 uA a unit), so that the 11.5 to 36 units that the corners need leave about 2.5 codes below ff_1v98_m40 and 4 above ss_1v62_85. The same run then ends at codes 11, 11, 27, 3 and 10 and reads 0.989, 1.009, 1.002, 1.017 and 1.005 MHz. The core's own row, corner_to_slope, now holds the extracted ratio within 2%.

## Mirror-pole Q rise underestimated

The README first gave the mirror pole's own Q rise from the first-order estimate 2 Q f0/(2p) = 0.71 f0/p, which put it at 5.7 to 7.2% at code 0 at every corner. The model bench, which compares the model biquad with its fitted pole against the same biquad with the pole 1000 times higher, reads about 1.03 f0/p at every corner: 7.5 to 9.9% at code 11, and 10.06% at ff_1v98_m40's calibrated code 3, where its schematic biquad sits at 1.081 MHz (`make model CORNER=ff_1v98_m40 MODEL_CODE=3`). Which terms the first-order estimate leaves out was not separated.

Not fixed. Scaled to the extracted core's 1.017 MHz, the lowest-current operating point reads about 9.5%, half a point under 10%, and signoff/pending lists it. A mirror of shorter length would raise the pole and trade against the mismatch row (entry above).

## THD at 200 mVpp on the model

The stretch row thd_200mvpp_model reads -39.8 dBc at tt_1v80_27, -32.5 dBc at ss_1v62_m40 and -38.1 dBc at ff_1v98_m40 on the model bench at code 11 (`signoff run signoff/hortune.toml`), against -40 dBc. The transistor biquad at the same code and amplitude reads -40.3, -33.2 and -38.9 dBc, so the model is not the cause. At ss_1v62_m40 the mirror node of each transconductor sits at 0.40 V with the tail at 0.145 V, so the input pair is close to triode at the larger swing. The pair's current density, set for the 100 mVpp row and the mismatch, leaves a tanh limit (Isat) of 9.9 to 14.2 uA.

Not fixed. The locked THD row at 100 mVpp is met at every corner, at -43.9 dBc or better on the extracted core. The stretch row is listed in signoff/pending.

## DAC segments off their binary weights

While the half unit for rounding was sized, a one-device deck at tt_1v80_27 (each candidate mirrored from the reference diode at 10 uA, drain at 0.5 V) showed that the segments were not binary. Each segment was one transistor of w=1 to w=16 at l=4, and the narrow-width effect makes a w=1 device carry much less than its share. Against one w=1 device, w=2 carried 2.32, w=4 5.23, w=8 11.34, w=16 22.9 and the w=37 reference diode 53.7. The step from code 15 to 16 was then three times the step from code 0 to 1, and about 2.2 times the mean step, so the search could not land within half a step of its target near the carries, and a half unit could not be half of every step.

Fix: every segment, the base and the reference diode are built from the same w=1 l=4 unit, repeated (scripts/write_dac.py writes circuits/hortune_dac.spice). The half unit is two units in series, which carry 0.480 to 0.486 of a unit at the five corners in the same deck. The dac bench (37-unit reference at the time) then read a step of 6.6% of gm from code 0 to 1 and 1.1% from 30 to 31 at tt_1v80_27, and a gm span of 2.09 to 2.31 at tt_1v80_27, ss_1v62_85 and ff_1v98_m40.

## Rounding to the nearest code

The search kept the largest code whose ramp stayed under thr, so it truncated. The DAC now has a half unit that is off while done is low and on after it (the search tries 8.5 + code units, the filter runs on 9 + code), so the search ends at the code nearest its target.

With rounding and the unit DAC, and vthr left at 1.183 V, the fixed-seed set of 20 samples at tt_1v80_27 (`signoff sim signoff/hortune.toml cal --corner tt_1v80_27`, extracted core of revision 2, reference diode of 37 units) read 0.960 to 1.062 MHz, mean 0.9995 MHz, sigma 2.65%, every sample inside 0.93 to 1.07 MHz. The truncating search had read 0.936 to 1.058 MHz, mean 0.982 MHz, sigma 2.77%. Rounding moved the mean up by 1.8% as expected, and the sample that moved by a whole step (sample 13, 1.058 to 1.062 MHz at code 12) stayed inside. Rounding is kept.

On the redrawn core with the narrow banks, a 35-unit reference diode and vthr at 1.187 V (next entries), the same set in the sign-off run reads 0.957 to 1.005 MHz, mean 0.982 MHz, sigma 1.60%, and the ff_1v98_m40 set (`make mc CORNER=ff_1v98_m40`) reads 0.949 to 1.056 MHz, mean 1.010 MHz, sigma 2.41%, every sample inside, where the truncating search had one sample at 1.105 MHz. mismatch_ff has left signoff/pending.

## Floating banks lower the wide corner against the replica

The first sign-off of the redrawn core (`signoff run signoff/hortune_core.toml`) read corner_to_slope at 1.039 to 1.096 against its limits of 1.041 to 1.149, and the whole-filter cal bench at tt_1v80_27 fell from 0.989 to 0.963 MHz. Edited copies of the extracted netlist at tt_1v80_27 and ss_1v62_85 split the cause. The longer v1 and vout lanes and buses cost about 0.5%. The bottom plates of the floating banks cost the other 1.6 to 1.8%: with narrow low each bank sits in series with its bottom net's own parasitic, 192 fF on c1b and 69 fF on c2b, which loads v1 and vout by about 188 fF and 67 fF. The replica sees none of it.

Fix: none in the circuit, since the load comes with a bank switched at its bottom plate. The core row's limits were derived again from the redrawn core (1.018 to 1.118), and the calibration absorbs the shift through the reference and the rounding (entries below).

## v1 lane beside the thr lane

The first arrangement of the banks put two C1b units above Cthr, so a v1 lane ran beside the thr lane: 11.4 fF from v1 to thr and 17.6 fF from v1 to x in the extracted netlist. A signal on v1 would then reach the comparator's threshold and the replica's step node.

Fix: those two units moved to the spare slots of column 0, and neither coupling remains.

## Reference diode for the iref window

With the unit DAC, rounding and 37 reference units, ff_1v98_m40 calibrated at code 3 and ss_1v62_85 at code 26 on the revision 2 core. A window of iref of about +/-5% must keep both ends a code from the rails, and the ss_1v62_85 mismatch spread needs most of the room at the top.

Fix: 35 reference units (0.286 uA a unit). On the redrawn core at 9.5, 10 and 10.5 uA (`signoff sim signoff/hortune.toml cal narrow mode --corner` at the five corners, run into build/r3a) the codes run from 2 to 26, and f-3dB from 0.978 to 1.027 MHz.

## vthr and the low sample of the mismatch set

That run read 0.980 to 0.997 MHz at the five corners at 10 uA, a little low, and the first whole sign-off on it (`signoff run signoff/hortune.toml`, vthr 1.183 V) missed f3db_mismatch: sample 13 ended at code 9 and read 0.9296 MHz, under 0.93 MHz. A trial at vthr 1.187 V (`signoff sim signoff/hortune.toml cal thd noise tone narrow mode --out build/r3b`, each row at its own corners) put that sample at code 10 and 0.957 MHz, and moved no code at four of the five corners. It moved ss_1v62_85 from code 24 to 26 (0.980 to 1.000 MHz), more than the 0.3% of ramp height would explain; which part of the replica makes ss_1v62_85 so steep there was not separated.

Fix: vthr went to 1.187 V (1.181 V since the analog side was drawn, last entry). It was not raised further, because ff_1v98_m40 limits the centring: its replica tracks about 3% above the other corners (corner_to_slope 1.096 against 1.039 to 1.068), a code step there is about 6% of gm, and code 3 at 10 uA would read about 1.05 MHz. The runs at 9.5, 10 and 10.5 uA put the ideal current there within about 2.5% of the point where the search would choose code 3.

## Input DC window at ff_1v98_m40

With the calibration at code 2 at ff_1v98_m40, the first window tried, -10 to +20 mV about vcm, missed its row there: THD read -39.9 dBc at -10 mV and -40.9 dBc at +20 mV (build/r3b). `make input-window` then swept the input DC from -20 to +30 mV at ff_1v98_m40 and ss_1v62_m40: THD stays under -40 dBc from about -9.5 to +21 mV, and is lowest near +5 mV, since the five-transistor pair is not symmetric.

Fix: the window is stated as vcm - 5 mV to vcm + 15 mV, which leaves 2.0 dB at the low edge and 2.6 dB at the high edge at ff_1v98_m40.

## DAC unit array: metal1 notch at every unit

The first DRC of hortune_dac (`signoff run signoff/hortune_dac.toml`) failed metal1 spacing at every active unit, 156 errors in KLayout's deck and 468 in Magic's rules. Each unit's 0.32 um via1 landing pad sat on a 0.26 um gate riser, and with the first channel track 0.135 um above the gate contact's metal1 the step left a notch under 0.14 um.

Fix: the gate riser is drawn 0.32 um wide, as wide as its pad. LVS matched at the first run.

## Comparator pair dummies counted by LVS

The first LVS of hortune_comparator counted 12 nfets in the layout against 11 in the schematic and left tail unmatched. The dummy fingers at the ends of the input pair have their drain and source both on tail and their gate on vss, which the match does not drop as a shorted device.

Fix: the schematic lists them as one device (Xpairdummy, w=8 l=1), which also brings their junction capacitance on tail into the schematic.

## Comparator metal3 stubs at wire corners

The first DRC of hortune_comparator failed metal3 width where the outb horizontal met its vertical: the horizontal stopped at the vertical's centre line and left a 0.2 um stub.

Fix: each wire of an L joint runs past the far edge of the other. The out, ol, or and clr corners were drawn the same way.

## Clock coupling onto one comparator input

With the clock riser on the pair's axis, the extracted comparator coupled 0.51 fF from clk onto inn against 0.12 fF onto inp, because the riser's edges lay over the inner (inn) fingers' gates, and the clk pin stub beside the inn riser added 0.22 fF against 0.01 fF. No row missed, but a clock edge would kick the two inputs unequally.

Fix: clk runs down the block's right edge and jogs away from its pin on metal2. The coupling is 0.11 fF onto inn and almost none onto inp. The systematic offset left on the extracted block is 0.09 to 0.14 mV at the five corners (decision bench), mostly from 0.043 fF more on xl than on xr in the inp and inn wiring. A vss shield between the inn and clk pins only brought the clk coupling to 0.085 fF, so it was left out. The planted fault comparator_clock_riser puts a clock riser back beside xr.

## Top of the trim range under the band's edge at ss_1v62_85

The first run of hortune_analog's own rows (`signoff run signoff/hortune_analog.toml`) held f-3dB at code 31 to at least 1.05 MHz, the top of the band, and missed at ss_1v62_85 with 1.037 MHz; the other corners read 1.416 to 2.035 MHz. That corner calibrates at code 26 at 10 uA, and the reference diode of 35 units was sized to leave it about five codes, not the band's edge.

Fix: none in the circuit. The row holds the top of the range over the 1.00 MHz target, which is what the search needs, and the rows at the edges of the iref window and the ss_1v62_85 mismatch set at 9.5 uA hold the margin.

## ff_1v98_m40 mismatch set over its window with the analog side drawn

### Attempt 1: vthr at 1.187 V

The first sign-off on the extracted hortune_analog (`signoff run signoff/hortune.toml`, vthr 1.187 V) met every row, with f-3dB at 1.000 to 1.018 MHz over the corners, about 1.6% above the revision 3 figures at every corner but tt_1v80_27. The ff_1v98_m40 set (`make mc CORNER=ff_1v98_m40`) then read 0.988 to 1.107 MHz, mean 1.045 MHz, with samples 12, 19 and 20 at code 3 over 1.07 MHz. The ramp carries 37 fF more wiring in hortune_analog than in the core alone (the lane to the comparator), so the replica's slope fell by about 1.6% against the filter's, the search asked for more current, and eight of the twenty samples chose code 3, a step of about 6% at that corner. The drawn DAC also gives its tails 2 to 3% more current at a fixed code than its schematic did (the diode is now drawn in w=16 fingers like the tails), which moves the nominal ff_1v98_m40 corner at code 2 from 0.997 to 1.013 MHz; the calibration cannot take that out at a corner where a code step is 6%.

### Attempt 2: vthr at 1.181 V

vthr carries the extracted ramp-to-filter ratio, so it went down by the ramp's 1.6% of its 0.36 V height, to 1.181 V. The same sets (`signoff sim signoff/hortune.toml cal --corner ...`, run into build/v1181_*) read 0.983 to 1.067 MHz at ff_1v98_m40 (sample 13 at code 3 is the highest), 0.967 to 1.029 MHz at tt_1v80_27 and 0.971 to 1.024 MHz at ss_1v62_85 at 9.5 uA (codes 23 to 30), every sample inside 0.93 to 1.07 MHz. ss_1v62_85 moved three codes down for the 6 mV, as sensitive as in revision 3. vthr is 1.181 V. The ff_1v98_m40 set keeps 0.3% to its upper edge, and the corner's 6% code step, not the centring, sets that margin.

The blocks were then placed by Magic's own bounding boxes, which moved them by about 15 nm, and the mismatch draw follows each device's place in the extracted netlist, so the samples were drawn afresh. On that layout the sets read 0.933 to 1.018 MHz at tt_1v80_27 (the sign-off run; sample 20 at code 9 keeps 0.4% to the lower edge), 0.956 to 1.058 MHz at ff_1v98_m40 and 0.949 to 1.036 MHz at ss_1v62_85 at 9.5 uA (`make mc`), every sample inside.

## Antenna ratio on metal3 at small switch gates

The first antenna check of the drawn blocks (benches/run_antenna.py, Magic's antennacheck after an extraction) found three gates over the metal3 ratio of 400 in hortune_analog, and two of them in hortune_core alone:

| Net | Gate | Ratio | Found in |
|---|---|---|---|
| az | enable inverter nfet (w=0.42) of the az switch at ramp | 1458 | hortune_core, hortune_analog |
| rst | enable inverter nfet of the rst switch at ramp | 1378 | hortune_core, hortune_analog |
| done | the DAC's rounding switch (w=1) | 409 | hortune_analog |

In the core, every switch gate rose on its own m3 vertical, about 55 um long, to its m4 bus, and the driver's diffusion joins the net only through that bus. In hortune_analog, the done pin's m3 riser climbs about 26 um from the DAC's top edge to its m4 track and meets only the rounding switch before the track is made. Magic checks every gate net from one device only, so the other small gates on az and rst were over the ratio too without being reported.

A first attempt joined the three en gates of each transmission gate on m2 below the row to one shared vertical (worst ratio 327), and joined every driver output into the DAC and the comparator on m2 above the blocks, where the cmp_clk join crossed the comparator's ramp and thr risers. It removed the en verticals beside the ramp and thr verticals, so ramp and thr lost 2.5 and 6 fF of their coupling to az and rst, and the cal bench (`signoff sim signoff/hortune.toml cal`) read the mismatch set at 0.933 to 1.041 MHz (sigma 2.62%) against 0.933 to 1.018 MHz (2.40%). That attempt was dropped to keep the wiring of the replica's nets.

Fix: every switch gate in the core hops over a 0.6 um gap in its m3 vertical on m4, just above its gate contact, so the long vertical joins the gate only once m4 is made. In hortune_analog, done is joined on m2 from its driver's riser to the DAC's pin just above the blocks. A scratch copy of the kit's Magic rules with the limit lowered to 100 finds no gate of the core over 100 on metal3, and the code lines into the DAC, which keep their risers, read 206 to 375 (code4 highest). The wiring moves by 0.5 fF at most on every net but done (35 fF against 25 fF) and vss, and LVS matches the same devices.

The whole sign-off (`signoff run signoff/hortune.toml`) passes on the mended layout, and the mismatch set and the iref rows read as before. At ss_1v62_m40 the cal bench now ends at code 9 (1.017 MHz) and the narrow bench at code 8 (0.491 MHz), the other way round from before (code 8 at 0.986 MHz and code 9 at 0.507 MHz). The target at that corner sits almost exactly between the two codes, so either search can cross the boundary on a fraction of a fF.

## Overdrive of the pair at the cold corners

At the cold corners the calibration asks for the least current for a given gm, so the input pair's linear range is smallest there: THD at 200 mVpp reads about -34 dBc at ss_1v62_m40 on the model. Trading gm and capacitance down at the same current raises the pair's overdrive, and each attempt below changed the pair's W/L, vcm and the MIM unit together, calibrated the extracted analog side at the five corners and at iref 9.5 and 10.5 uA (`signoff sim signoff/hortune.toml cal`), and was judged first on the trim range.

### Attempt 1: W/L 0.7 and vcm 0.88 V

Pair w=5.6 l=8, mirror w=24 l=1, vcm 0.88 V, vthr 1.241 V and the MIM unit at 20.4 um (0.844 of the area). A one-transconductor probe at the calibrated currents gave 3 to 4 dB more linearity at ss_1v62_m40 and ff_1v98_m40 at 200 mVpp. The calibration ended at code 31 at ss_1v62_85 at 9.5, 10 and 10.5 uA (0.972, 0.983 and 0.992 MHz) and at codes 2, 2 and 1 at ff_1v98_m40, with tt_1v80_27 at 0.967 MHz before vthr was centred. At a lower W/L the pair's gm follows the square root of its current more closely at the strongly inverted hot corner than at the weakly inverted cold one, so the gm spread over the corners grew by about 5% and no longer fits the 5-bit range with a code to spare. gm_span read 1.953 at ss_1v62_85.

### Attempt 2: W/L 0.8 and vcm 0.88 V

Pair w=6.4 l=8, the MIM unit at 21.4 um (0.929 of the area), the rest as attempt 1. The calibration still ended at code 31 at ss_1v62_85 at 9.5 and 10 uA. With vthr 30 mV lower the same corner fell from code 31 to 21 while tt_1v80_27 fell only from 11 to 8, so the replica at ss_1v62_85 loses slope as its ramp passes about 1.21 V: the output pfet at 1.62 V and 85 C runs out of Vsd there, and a ramp from vcm = 0.88 V to 1.24 V spends its last 30 mV in that knee.

### Attempt 3: W/L 1, the shorter mirror and vcm 0.83 V

Back to the pair w=8 l=8 and the 22.2 um unit, with vcm 0.83 V, so that the ramp ends near 1.20 V. This holds the trim range and gm_span, and it is the design: with the mirror as drawn (next entry) the sign-off run reads codes 1 to 29 at 9 and 11 uA and gm_span 2.05 to 2.28. The linearity at the cold corners is then what the stack allows: at ss_1v62_m40 the upper input limit (mirror node plus Vth) sits 54 mV over vcm + 100 mV with the mirror at w=24 l=1 and 12 mV with the mirror as drawn (w=20 l=1.5, next entry), and at ss_1v62_85 the tail keeps 11 mV over its Vdsat at code 31. More overdrive needs more Vgs at ss_1v62_85, where the tail has no room, or a higher vcm, which the top of the input range at ss_1v62_m40 and the replica's ramp at ss_1v62_85 do not allow. The README's design section gives the stack.

Not fixed. THD at 200 mVpp on the transistors (own stretch row thd_200mvpp) and on the model (thd_200mvpp_model) stays over -40 dBc at the cold corners, and the input DC window and the -46 dBc target at 100 mVpp are what this stack gives (figures in the README). signoff/pending lists the shortfalls.

## Mirror size: pole against matching

The mirror's own Q rise at ff_1v98_m40's calibrated code 2 read 10.04% in revision 4 (w=24 l=2), and the target is at most 6%. The pole is set by the mirror's gate area, and at the currents of this design the mirror runs near weak inversion, so its current mismatch falls only with the square root of its area. Each size below was checked with the model bench at ff_1v98_m40 code 2 (`make model CORNER=ff_1v98_m40 MODEL_CODE=2`), the gm mismatch of one transconductor over 20 samples at code 11 (dac bench, schematic), and where named the mismatch set of the sign-off.

| Mirror | Gate area | W/L | Mirror's own Q rise, ff_1v98_m40 code 2 | gm sigma, one transconductor | Mismatch set at tt_1v80_27 |
|---|---|---|---|---|---|
| w=24 l=2 (revision 4) | 48 um2 | 12 | 10.04% | 1.04% | 0.933 to 1.018 MHz, sigma 2.40% (revision 4) |
| w=16 l=0.8 (attempt 1) | 12.8 um2 | 20 | 5.65% | 1.91% | 0.917 to 1.053 MHz, 2 samples under 0.93 MHz |
| w=12 l=1 | 12 um2 | 12 | 5.73% | 1.66% | not run |
| w=20 l=1 | 20 um2 | 20 | 6.43% | 1.59% | not run |
| w=24 l=1 (attempt 2) | 24 um2 | 24 | 6.80% | 1.54% | 0.950 to 1.109 MHz, sample 9 at code 13 over 1.07 MHz |
| w=24 l=1.5 | 36 um2 | 16 | 8.31% | 1.21% | not run |
| w=20 l=1.5 (attempt 3, the design) | 30 um2 | 13 | 7.79% | 1.22% | 0.948 to 1.022 MHz, sigma 1.90%, every sample inside; sample 7 under 0.95 MHz |

f-3dB after calibration moves with g2 + g3 - g4 - g5, so its sigma is about twice a transconductor's gm sigma, and the locked row holds every one of the 20 samples within 7%. Attempts 1 and 2 met the 6% target, or came near it, and failed that row. The mirror of attempt 3 keeps the row and 2.2 points of the specification's 10% margin at the lowest-current operating point, against none in revision 4. The mismatch sets of attempts 1 to 3 are also the three attempts at the own row that holds the set within 5% (f3db_mismatch_5pct): 7, 1 and 1 samples outside 0.95 to 1.05 MHz. Each set comes from `signoff sim signoff/hortune.toml cal` or the sign-off run on its own layout, so each is a fresh draw.

These three attempts left the own target of 6% out of reach with the mirror alone, since it must stay near weak inversion for the upper input limit (a lower W/L at the same area matches better but lowers the mirror node). The fourth attempt kept this mirror and shortened the input pair, whose channel gave about half of the fitted lag, and met the target (entry Lag of the pair's channel in the fitted doublet).

## Core ratio rows after the shorter mirror

The first run of signoff/hortune_core.toml on revision 5's core read corner_to_slope 1.0177 to 1.070 with the mirror at w=16 l=0.8, and 1.0132 at ss_1v62_85 with the pair at W/L 0.8, under the row's 1.018. The mirror pole adds excess phase to each integrator of the biquad, which raises its f-3dB against the replica's ramp, and a higher pole adds less, so the ratio fell by about 1.5% at every corner. The replica and the filter share the change, and the calibration follows it through vthr.

Fix: the limits were derived again by the same rule, the extracted envelope of the drawn mirror (w=20 l=1.5) widened by 2% on each side: corner_to_slope 1.025 to 1.078 gives 1.004 to 1.099, and narrow_to_slope 0.517 to 0.545 gives 0.506 to 0.557 (`signoff run signoff/hortune_core.toml`). The planted fault bank_size is still caught by narrow_to_slope.

## ff_1v98_m40 mismatch set with the shorter mirror

### Attempt 1: the mirror at w=20 l=1.5

The set at ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`, outside CI) read 0.929 to 1.068 MHz, sigma 3.56% and mean 1.014 MHz, with sample 7 at code 1 and 0.929 MHz, 0.1% under the 0.93 MHz of the f3db_mismatch window; revision 4 read 0.956 to 1.058 MHz (sigma 3.05%). A code step at that corner is 6.8% of gm, so the search's rounding alone spreads a sample by up to 3.4%, and the mirror of 30 um2 against revision 4's 48 um2 raises the gm mismatch from 1.04 to 1.22% a transconductor. The set at tt_1v80_27, which the locked row holds, reads 0.948 to 1.022 MHz.

Not fixed; signoff/pending lists it as mismatch_ff.

### Attempt 2: the shorter pair and the nine-unit C1

With the pair at w=5 l=5, C1 at nine units of 23.1 um and vthr at 1.176 V, the nominal ff_1v98_m40 corner moved from code 2 at 1.033 MHz (unit 22.8 um) to code 2 at 1.007 MHz, half a step from either boundary. The set (`make mc CORNER=ff_1v98_m40`, outside CI, a fresh draw on the redrawn layout) read 0.910 to 1.090 MHz, sigma 4.60% and mean 1.003 MHz: samples 8 and 14 at code 1 read 0.910 and 0.926 MHz, under 0.93 MHz, and sample 5 at code 3 reads 1.090 MHz, over 1.07 MHz. The samples at one code spread by about 9% among themselves, against 4 to 6% at tt_1v80_27, so the gm mismatch at the coldest, least-current corner, where the mirror runs deepest in weak inversion, adds to the 6.8% code step. The centring helped only the nominal corner.

Not fixed. The set stays listed as mismatch_ff. A finer step near the bottom of the range needs a different DAC (a larger base with more bits, or a non-binary segment), which this revision does not change.

## Clock buffers on the ungated clock

The first flow run of the gated hortune_sar put four clkbuf_16 on clk ahead of the clock gate, so the clock tree would have toggled through power-down and after done. CTS now builds its tree on gated_clk alone (`CTS_ARGS ... -clk_nets gated_clk` in flow/config.mk), and clk reaches only the gate's latch (dlxtn_1) and its AND (and2_1). A transistor run of the gate-level netlist at tt_1v80_27 then read 70.8 nA after done and 70.8 nA with pd high and the clock running, with no edge on gated_clk in either window.

## Kit cells that Magic's rules reject

Magic's full DRC of the routed logic found 26 licon.8a errors, every one inside clkdlybuf4s15_1, which the flow had taken to buffer the ports. flow/config.mk keeps the flow off that cell.

## Routed logic GDS without metal under its pins

LVS of the routed hortune_sar failed twice: the flow writes its pins on the pin datatype alone and stops the route short of them, so the labels sat on no drawn metal, and the labels were code[N], VDD and VSS where the gate-level SPICE has code0 and vdd. scripts/copy_logic_gds.py copies the GDS with metal drawn under each pin and the labels renamed, which also gives the macro's risers real metal to land on.

## Power-down devices painted into the blocks' cells

The first redraw of hortune_analog broke DRC and LVS in the DAC and the core. Magic names a generated device after its parameters, so the new switch and pull-downs were painted into cells of the same name that the blocks' GDS had already brought in. The script now generates its devices before it reads the blocks. The gated reset row also broke hvtp.2, since Magic writes nor2_1's hvtp short of the inv_2 beside it; a MASKHINTS_HVTP on the row fills it. The pd riser first placed at y = 64 um read an antenna ratio of 415 on metal3, and the pin moved to y = 40 um, where it reads none.

## Kit cells rewritten by Magic in the macro

The first hortune_macro failed the kit's KLayout deck at npc.2, at two nitride cuts 0.265 um apart inside one o2bb2ai_1 of the logic. Magic had written every kit cell of the routed logic anew from its own layers, and its output of that cell differs from the kit's GDS, which passes. Keeping the flow off o2bb2ai_1 only moved the errors (hvtp.2 and psdm.2 at other cells of the next route). Reading the logic read-only kept its cells but mixed them with Magic's own copies of inv_1 and nand2_1 from the analog side, which broke hvtp.2, npc.2, nsdm.1 and psdm.1 where the two kinds abut. Fix: scripts/copy_logic_gds.py flattens the routed logic into one cell, and the macro script reads it read-only, so the logic goes out exactly as the flow wrote it and shares no cell name with the analog side. DRC, LVS and the LEF check of hortune_macro then pass.

## Metal3 area at the stacked vias of the macro

The via stacks where cmp, pd and narrow meet their metal4 tracks left a metal3 pad of 0.16 um2, under the 0.24 um2 minimum (m3.6). The script draws a 0.6 um square of metal3 at each stack.

## Antenna ratio on narrow's track

Magic's antennacheck found one violation in hortune_macro: narrow's metal4 track, 79 um from the macro's edge to the analog side, ends on the gate of one inv_1 in narrow's driver, at a ratio of 545 against 400. The rule counts the track's sidewall, so a narrower track read the same 545. A hop through metal5 beside the analog side then read 690 at the via4. The first diode, generated after the blocks' GDS was read, came out on Magic's rescaled grid with its diffusion and contacts overlapping (li.3, licon.2 and difftap.3 errors) and failed LVS; it is now generated before any GDS is read. Fix: a kit diode (sky130_fd_pr__diode_pw2nd_05v5, 0.45 x 0.45 um) on narrow beside the analog side's pin, in the layout and the macro's schematic, which raises the allowed ratio to 2200; antennacheck reads no violation.

## Next stage counted in the macro's power-down current

The first macro run at tt_1v80_27 read 4.77 uA in power-down and 71.5 uA after calibration, 4.6 uA over the analog side alone. The next stage's input device on vout had its drain on the macro's supply, so its 4.5 uA bias was counted. It now has its own supply, as in the whole-filter benches, and the run reads 0.31 uA and 67.0 uA.

## Time of the macro's transient

The first macro bench at tt_1v80_27 took 19.4 minutes for 16.3 us with the logic as its 1,564 transistors, so five corners and a planted fault would not fit CI. The transient's step was capped at its 1 ns print step. With a 10 ns cap (clock edges still set breakpoints), KLU and windows cut to 2 us of power-down and 4 us of wake-up, the run took 5.2 minutes and found the same code and f-3dB (0.9863 MHz) at tt_1v80_27. The first whole run of signoff/hortune_macro.toml, with its planted fault on the f-3dB row at all five corners and the filter's sign-off sharing the machine, took 33.8 minutes (ff_1v98_m40's transient alone 13.3 minutes), so the fault now names the supply row at typical, which it fails in one transient, and the windows were cut again to 1.5 us of power-down and 2.5 us of wake-up (the slowest wake-up read 0.98 us).

## Time of CI with the macro

The first `.ci/run` of revision 6 on a clean clone passed but took 38.7 minutes: the macro's sign-off ran beside the filter's, and its chain (DRC, LVS, the five transients with ff_1v98_m40 the longest, then the planted fault's transient after a rerun of the flow in the fault's copy) ended 29 minutes into the checks, with the filter's spec step at 1938 s against 1164 s alone and the four small configurations after it. Three changes followed, and the second clean-clone run passed in 29.6 minutes. The calibration transient's step limit went from 1 to 10 ns (the same code and done time at tt_1v80_27, about 30% faster) and the THD transient's from 5 to 20 ns (0.01 dB at tt_1v80_27, 40% faster). The four small configurations now run beside the filter's on two cores. The fault's build keeps the flow's outputs (`make -o`). The 10 ns limit moved one marginal decision: the cal bench at ff_1v98_85 now ends at code 9 (0.979 MHz) where it found 10 (1.006 MHz) at 1 ns, and the THD row at ss_1v62_85 with the input 10 mV low at code 25 where it found 26; every row stays met. That run still ended on the macro's chain, so the macro's planted fault that only the calibration catches (macro_az_step, 6 minutes of transient) now runs with --release, and CI plants macro_pin_map, which LVS catches. The third clean-clone run, of 9cdfce0, passed in 23.2 minutes.

## Lag of the pair's channel in the fitted doublet

After revision 6 the mirror's own Q rise was taken up again (mirror_margin, 7.80% at ff_1v98_m40 code 2 against the 6% target). A probe on one transconductor at that corner and code (inp driven, output held at vcm, the extracted DAC's bias, four more tails on nbias) read the lag of the transadmittance at 1 MHz while only the input pair changed, at W/L 1 and the same mirror:

| Pair | Lag at 1 MHz | Equivalent pole | Tail node, ss_1v62_85 code 31 | Gain, ss_1v62_85 code 31 |
|---|---|---|---|---|
| w=8 l=8 (revision 5) | 1.98 degrees | 14.5 MHz | 0.086 V | 41.1 dB |
| w=6 l=6 | 1.52 degrees | 18.8 MHz | 0.083 V | 40.4 dB |
| w=5 l=5 | 1.34 degrees | 21.3 MHz | 0.079 V | 39.8 dB |
| w=4 l=4 | 1.20 degrees | 23.8 MHz | 0.077 V | 39.6 dB |

About half of the lag that the model bench fits as the mirror pole is the drain-side charge of the pair's long channel, which the kit's models carry as a transcapacitance and which grows with the pair's gate area. The earlier attempts (entry above) had put all of it on the mirror.

### Attempt 4: the pair at w=5 l=5

The pair went to w=5 l=5, drawn as ABBA fingers of 2.5 um. A pair at W/L above 1 would have kept the tail's room, but at a fixed gm it costs linearity that the input window's row does not have, and w=6 l=6 left the share at 6.3% at ff_1v98_m40 code 2. With the mirror as it was, the model bench reads 5.66% there on the schematic. Two effects of the smaller gates followed, each in its own entry below: Q fell, and the replica's ramp rose against the filter.

Fix: the pair is w=5 l=5. `make model CORNER=... MODEL_CODE=...` at each corner's calibrated code reads 4.25 to 5.61%, so mirror_margin is off signoff/pending, and the own row mirror_q_rise now holds 6% at code 11. The pair's Vth mismatch grows by about 1.6 times with its smaller area, and the output offset before calibration, which is reported only, reads 2.77 mV sigma at tt_1v80_27 against 3.09 mV on revision 6's draw. The mismatch set at tt_1v80_27 on this design, the fourth attempt at f3db_mismatch_5pct, reads 0.941 to 1.024 MHz (sigma 2.34%) with two samples under 0.95 MHz, so that row stays listed.

## Q and the replica after the shorter pair

With the pair at w=5 l=5 and nothing else changed, the cal bench at the five corners (`signoff sim build/typ/hortune.toml cal`, the configuration without the sweeps) read Q 4.9% under 1/sqrt(2) at tt_1v80_27 and f-3dB 0.947 to 0.977 MHz. Two units of C1 had balanced about 0.7 pF of gate load on vout (G2's and G4's inputs and the next stage), and the gates now carry 0.084 pF each against 0.219 pF. The replica's - input sees the 50 mV step through Caz, divided against the same gate, so its ramp rose by about 3% at a given gm. vthr at 1.214 V centred f-3dB (0.995 to 1.029 MHz) but put ss_1v62_85 at code 30 at 10 uA and 31 at 9 uA: the higher ramp runs into the replica's output knee there, and the calibration asked for the lower Q's higher f0 on top.

Fix: C1 and C1b went to nine units each, which brings Q back to 1/sqrt(2) (Q rise -0.9 to +1.0% on the extracted analog side), and vthr to 1.176 V, since the filter's corner per unit of gm rose by about 11% against the replica's 3%. The codes then fell by about one, and the ff_1v98_m40 corner sat at code 2 at 1.033 MHz with its narrow corner at 0.5258 MHz, over the 0.525 MHz row, with the MIM unit at 22.8 um. Every MIM unit is now 23.1 um on a side (+8.3% of area against 22.2 um), which moves every code up by about half a step near code 2 and keeps the top clear: the sign-off run (`signoff run signoff/hortune.toml --only spec` on the drawn analog side) reads codes 1 to 28 at 9 and 11 uA, f-3dB 0.976 to 1.007 MHz and the narrow corner 0.496 to 0.512 MHz. At ss_1v62_85 code 31 the tail now sits at its Vdsat (0.079 V, 11 mV over it before), and gm_span reads 2.04.

## Core ratio rows after the shorter pair

The smaller gates and the nine-unit C1 raise the filter's corner against the replica's slope by about 5%, so signoff/hortune_core.toml read corner_to_slope at 1.094 to 1.136 and narrow_to_slope at 0.554 to 0.577, over their limits. The limits were derived again by the same rule, the extracted envelope widened by 2% on each side: corner_to_slope 1.072 to 1.158 and narrow_to_slope 0.543 to 0.589 (`signoff run signoff/hortune_core.toml`). The schematic reads 1.084 to 1.123 and 0.536 to 0.553 (`signoff sim signoff/hortune_core.toml core --schematic`). The planted fault bank_size now leaves C1b at ten units when C1 went to nine.

## Mode change at ff_1v98_m40 after the shorter pair

The mode bench at the four corners outside the sign-off (`signoff sim signoff/hortune.toml mode --samples 0 --corner ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85`) read vout within 1 mV 3.54 us after narrow rises at ff_1v98_m40, over the 3 us that the datasheet had stated from revision 5's 2.38 to 2.94 us. Raising narrow pulls vout about 380 mV down there, the tails at code 2 slew it back for about 1 us, and the response's last lobe reaches 1.06 mV at 3.5 us; the other corners read 2.47 to 2.77 us. No row holds the settling, which the sign-off reports at tt_1v80_27 only. Fix: none in the circuit. The datasheet gives the five figures and now asks for 4 us after a change of narrow.
