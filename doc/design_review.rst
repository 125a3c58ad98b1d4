Design review
=============

Before design work the plan was worked through with concrete cases, by hand and from the kit's model files: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Only faults with a failing case were kept, as DR1 to DR11, and a second reading of the plan added C1 to C3. The table gives each finding, the fix, and the run that covers it now. Every figure comes from the schematic (estimated wire loads, no layout) and names its bench. A corner or run that is not covered yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - DR1
     - A 100 mV replica step compresses Gm by 7 to 12% at ff_1v98_m40, so one fixed vthr leaves f-3dB 4 to 7% high there.
     - high
     - 50 mV step on Crep = C2/2, four clock periods.
     - replica bench at codes 0, 11 and 31 (ramp over the small-signal ramp of one 1.0 pF unit): 0.859, 0.854, 0.830 at tt_1v80_27; 0.946, 0.940, 0.909 at ff_1v98_m40; 0.772, 0.771, 0.750 at ss_1v62_85. The corner offsets are the capacitor corner of Crep (-11.6% and +12.4%). cal reads 1.030 MHz at ff_1v98_m40, 1.010 MHz at tt_1v80_27 and 1.016 MHz at ss_1v62_85.
   * - DR2
     - The replica's output conductance gives a ramp error of -5.3% to +0.2% over the corners at 40 dB of gain, which the filter does not share.
     - high
     - G5 is auto-zeroed in unity feedback before each integration, and the typical droop is taken into vthr.
     - replica bench with vcal = vcm: drift at 400 ns of -0.72 mV (tt_1v80_27), -0.02 mV (ss_1v62_m40) and -1.43 mV (ff_1v98_85) on a ramp near 390 mV. ota bench gain_db is 39.3 to 41.1 dB at the five corners, below the 50 dB of the plan (doc/failures.md).
   * - DR3
     - Default bridge levels (1.0 and 2.0 V) never read a 1.62 to 1.98 V clock or comparator as 1.
     - high
     - Bridge levels follow the corner's vdd (0.3 vdd, 0.7 vdd, out_high = vdd).
     - cosim bench with a forced comparator pattern for code 10110 (row sequence_code): code_error 0 and 57.53 cycles at the five corners; driver static current 0.08 nA at tt_1v80_27 and 1.4 nA at ff_1v98_85. The cal runs at the five corners calibrate through the same bridges.
   * - DR4
     - The mismatch budget left out G5's PMOS mirror, giving 3% sigma and 8% at 2.3 sigma.
     - high
     - Auto-zero removes G5's offset from the slope. The remaining budget was 1.4% sigma.
     - cal over 20 samples at tt_1v80_27: 0.851 to 1.084 MHz, sigma 5.3%, three samples outside 0.93 to 1.07 MHz. Still open: the filter's own mirrors dominate (doc/failures.md), and the row stays pending. The same set at ff_1v98_m40 is not run yet.
   * - DR5
     - THD near -42 dBc at ff_1v98_m40 at the old operating point, with no cancellation between G1/G2 and G3/G4.
     - medium
     - Operating point raised, THD budgeted at ff_1v98_m40 on one transconductor.
     - thd at the calibrated code: -42.9 dBc at ff_1v98_m40, -44.2 dBc at ss_1v62_m40, -49.3 dBc at tt_1v80_27. The extracted core and the schematic THD at codes 0 and 31 are not run yet.
   * - DR6
     - With typical at code 16 and a base of 11, ss_1v62_85 rails at code 31 and reads about 0.95 MHz.
     - high
     - Range centred: base of 9 units, 0.263 uA a unit, typical at code 10.
     - dac bench gm_span 2.11 to 2.28 at the five corners; cal at ss_1v62_85 ends at code 24.
   * - DR7
     - The code step is 5.4 to 6% of gm at code 0, so rounding leaves up to 3% at ff_1v98_m40.
     - medium
     - 5 bits are fixed by the specification; vthr is centred so that rounding falls on both sides.
     - dac bench at ff_1v98_m40: 5.6% from code 0 to 1, 1.06% from 30 to 31. cal at ff_1v98_m40 reads 1.030 MHz at code 2.
   * - DR8
     - .ac and .noise restart the cosimulated logic at its reset code, so they measure the wrong code.
     - medium
     - cal, thd, noise and tone read code[4:0] after the transient and tie the drivers' inputs to it.
     - tone bench at tt_1v80_27: a 1 MHz sine reads -3.107 dB, .ac at the same code -3.104 dB (0.003 dB, 0.03% in frequency).
   * - DR9
     - StrongARM kickback of about 16 fC lands on the ramp only and can move the decision by 2%.
     - medium
     - vthr is held on a unit capacitor through gates that open with the integration, so the kickback is common mode.
     - comparator bench at the five corners: the peak kick on the ramp is 63 to 92 mV (fC on 1 pF), four to six times the estimate, and all but 2.5 to 3.8 fC return at precharge. With thr floating on its own unit the offset is within 0.09 mV of zero. With thr held stiff the decision moves by -9.5 mV at ss_1v62_m40 and -15.2 mV at ff_1v98_85, so the ramp and thr must keep equal capacitance.
   * - DR10
     - The run count and the THD transient were left out of the CPU budget.
     - medium
     - Runs counted from the locked rows. The calibration transient is 7.6 us: supply ramp, reset, the 57.5-cycle search and 0.6 us of idle for the supply current.
     - One cal run at ss_1v62_m40 takes 27 s and one thd run 33 s on one core. The whole sign-off run, with 20 cal samples and 30 comparator samples, takes 183 s on 8 cores.
   * - DR11
     - The bench sank 10 uA from iref, which cannot feed an nfet diode.
     - low
     - The bench drives 10 uA into the pin.
     - cal, dac, ota and replica benches: Iref from ground into iref.
   * - C1
     - Auto-zero of two cycles is 1.2 time constants (3 pF over 17.8 uS), so 31% of G5's offset stays in the ramp current.
     - high
     - Auto-zero lengthened to 5 cycles (11 a bit). Done rises 57.5 cycles after reset release.
     - replica bench, row auto_zero_settled: the start level moves by -0.039 to +0.012 mV over the last half cycle of auto-zero at the five corners, on start levels of -4.4 to +1.3 mV. cal_cycles reads 57.53 at every corner.
   * - C2
     - The extracted-core rows can pass on a schematic core, with no DRC or LVS gate.
     - high
     - Not built yet. The core layout will get its own configuration of kind analog, and cal and thd will load its extracted netlist.
     - Listed in signoff/pending (core_layout). Until then f3db and thd are judged on the schematic and say so.
   * - C3
     - Switching Crep with C1 and C2 cancels the second corner frequency.
     - high
     - Not built yet. The mode will switch only C1 and C2, and keep Crep, vthr and the integration time.
     - Listed in signoff/pending (second_corner).
