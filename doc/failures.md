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

The 20 mismatch samples of the cal bench at tt_1v80_27 read 0.851 to 1.084 MHz (sigma 5.3%), and three fall outside 0.93 to 1.07 MHz. The PMOS mirror runs in weak inversion (Vsg near Vth at 2 uA, needed for the upper input limit at ss_1v62_m40), so its current mismatch is about 5%. A transconductor whose mirror is off by a fraction d has its gm off by about d/2, and f-3dB depends on g2 + g3 - g4 - g5 in relative terms, so its sigma is close to d. An .ac run of the biquad at a fixed code gave a gm sigma of 2.6%. The same run with a mirror of four times the area gave 1.8%, and larger tails or input pairs changed little.

Not fixed. The row stays pending. A larger mirror lowers the mirror pole in proportion to its area, so the fix must trade the Q rise against the mismatch, or raise the mirror current.
