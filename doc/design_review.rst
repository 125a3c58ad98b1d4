Design review
=============

Before design work the plan was worked through with concrete cases, by hand and from the kit's model files: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Only faults with a failing case were kept, as DR1 to DR11, and a second reading of the plan added C1 to C3. The table gives each finding, the fix, and the run that covers it now. Unless a row says otherwise, every figure comes from `signoff run signoff/hortune.toml` on revision 2: the cal, thd, noise and tone benches simulate the extracted core with the other blocks from their schematics, and the ota, dac, comparator, cosim and replica benches are schematic only. A corner or run that is not covered yet says so.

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
     - replica bench ramp_ratio at its fixed code: 0.885 at tt_1v80_27, 0.788 at ss_1v62_m40, 0.795 at ss_1v62_85, 0.984 at ff_1v98_m40, 1.001 at ff_1v98_85; the corner offsets are mostly the capacitor corner of Crep. cal reads 1.017 MHz at ff_1v98_m40, 0.989 MHz at tt_1v80_27 and 1.002 MHz at ss_1v62_85.
   * - DR2
     - The replica's output conductance gives a ramp error of -5.3% to +0.2% over the corners at 40 dB of gain, which the filter does not share.
     - high
     - G5 is auto-zeroed in unity feedback before each integration, and the typical droop is taken into vthr.
     - The drift with vcal = vcm (-0.72 to -0.02 mV at 400 ns on a ramp near 390 mV) was measured on the first circuit and not rerun on revision 2. ota bench gain is 44.3 to 45.3 dB at code 0 and 42.0 to 44.3 dB at code 31 over the five corners, below the 50 dB of the plan (doc/failures.md).
   * - DR3
     - Default bridge levels (1.0 and 2.0 V) never read a 1.62 to 1.98 V clock or comparator as 1.
     - high
     - Bridge levels follow the corner's vdd (0.3 vdd, 0.7 vdd, out_high = vdd).
     - cosim bench with a forced comparator pattern for code 10110 (row sequence_code): code_error 0 and 57.53 cycles at the five corners; driver static current 0.08 nA at tt_1v80_27 and 1.45 nA at ff_1v98_85. The cal runs at the five corners calibrate through the same bridges.
   * - DR4
     - The mismatch budget left out G5's PMOS mirror, giving 3% sigma and 8% at 2.3 sigma.
     - high
     - Auto-zero removes G5's offset from the slope. The remaining budget was 1.4% sigma.
     - cal over 20 samples at tt_1v80_27: 0.936 to 1.058 MHz, sigma 2.77%, all inside 0.93 to 1.07 MHz (the first circuit read 0.851 to 1.084 MHz, sigma 5.3%; see R1). The same set at ff_1v98_m40 (`make mc CORNER=ff_1v98_m40`, outside CI) read 0.954 to 1.105 MHz with one sample outside. On revision 3, with rounding, the sets read 0.957 to 1.005 MHz (sigma 1.60%) and 0.949 to 1.056 MHz (sigma 2.41%), every sample inside (R6).
   * - DR5
     - THD near -42 dBc at ff_1v98_m40 at the old operating point, with no cancellation between G1/G2 and G3/G4.
     - medium
     - Operating point raised, THD budgeted at ff_1v98_m40 on one transconductor.
     - thd at the calibrated code on the extracted core: -43.9 dBc at ff_1v98_m40, -45.3 dBc at ss_1v62_m40, -49.9 dBc at tt_1v80_27. THD at codes 0 and 31 away from calibration is not run.
   * - DR6
     - With typical at code 16 and a base of 11, ss_1v62_85 rails at code 31 and reads about 0.95 MHz.
     - high
     - Range centred: base of 9 units; after the extracted core, a reference diode of 37 units (0.270 uA a unit), typical at code 11.
     - dac bench gm_span 2.07 to 2.28 at the five corners; cal ended at code 27 at ss_1v62_85 and code 3 at ff_1v98_m40. On revision 3 (35-unit reference, unit DAC) gm_span reads 2.05 to 2.30 and cal ends at codes 2 to 26 (R8).
   * - DR7
     - The code step is 5.4 to 6% of gm at code 0, so rounding leaves up to 3% at ff_1v98_m40.
     - medium
     - 5 bits are fixed by the specification; vthr is centred so that rounding falls on both sides.
     - dac bench at ff_1v98_m40: 5.3% from code 0 to 1, 0.99% from 30 to 31. cal at ff_1v98_m40 read 1.017 MHz at code 3. Over the 20 mismatch samples at ff_1v98_m40 the truncating search left one sample outside (DR4). On revision 3 the search rounds (R6), and the unit DAC reads 6.9% from code 0 to 1 at ff_1v98_m40; cal there reads 0.997 MHz at code 2.
   * - DR8
     - .ac and .noise restart the cosimulated logic at its reset code, so they measure the wrong code.
     - medium
     - cal, thd, noise and tone read code[4:0] after the transient and tie the drivers' inputs to it.
     - tone bench at tt_1v80_27: the 1 MHz sine and .ac at the same code differ by -0.003 dB (0.03% in frequency).
   * - DR9
     - StrongARM kickback of about 16 fC lands on the ramp only and can move the decision by 2%.
     - medium
     - vthr is held on a unit capacitor through gates that open with the integration, so the kickback is common mode.
     - comparator bench, first circuit at the five corners: the peak kick on the ramp was 63 to 92 mV on one unit, and all but 2.5 to 3.8 fC returned at precharge. On revision 2's two-unit ramp, the 30 samples at tt_1v80_27 read a kick of -36.2 to -36.4 mV, and the four crossings -32.8 to -43.4 mV. With thr floating on its own capacitor the nominal offset is within 0.1 mV of zero at the crossings. With thr held stiff the decision moves by -5.2 to -6.9 mV at the crossings, so the ramp and thr must keep equal capacitance.
   * - DR10
     - The run count and the THD transient were left out of the CPU budget.
     - medium
     - Runs counted from the locked rows. The calibration transient is 7.6 us: supply ramp, reset, the 57.5-cycle search and 0.6 us of idle for the supply current.
     - On revision 2 with the extracted core, one cal run takes about 60 s on one core, and the spec step of the sign-off run, with 20 cal samples, 30 comparator samples and the model, logic and flow benches, takes 233 s on 8 cores; the whole of .ci/run on a clean clone takes about 4.5 minutes.
   * - DR11
     - The bench sank 10 uA from iref, which cannot feed an nfet diode.
     - low
     - The bench drives 10 uA into the pin.
     - cal, dac, ota and replica benches: Iref from ground into iref.
   * - C1
     - Auto-zero of two cycles is 1.2 time constants (3 pF over 17.8 uS), so 31% of G5's offset stays in the ramp current.
     - high
     - Auto-zero lengthened to 5 cycles (11 a bit). Done rises 57.5 cycles after reset release.
     - replica bench, row auto_zero_settled: the start level moves by -0.020 to +0.007 mV over the last half cycle of auto-zero at the five corners, on start levels of -2.8 to +0.8 mV. cal_cycles reads 57.53 at every corner.
   * - C2
     - The extracted-core rows can pass on a schematic core, with no DRC or LVS gate.
     - high
     - The core is drawn (layout/hortune_core.tcl) and has its own configuration of kind analog, signoff/hortune_core.toml, with DRC, LVS and the row corner_to_slope. hortune_core is a listed cell with its layout key in signoff/hortune.toml, so cal, thd, noise and tone load its extracted netlist.
     - `signoff run signoff/hortune_core.toml`: DRC 0 errors, LVS match, corner_to_slope 1.062 to 1.126 at the five corners; the planted fault c1_unit_open is caught by LVS.
   * - C3
     - Switching Crep with C1 and C2 cancels the second corner frequency.
     - high
     - The narrow pin switches banks on C1 and C2 only. Crep, vthr and the integration time are shared by both modes, so one calibration serves both.
     - narrow bench at the five corners on the extracted core (row f3db_narrow): 0.491 to 0.501 MHz at the codes that the wide cal bench finds.

Review of the first circuit
---------------------------

The first circuit on transistors was read device by device, its calibration waveforms were read at ss_1v62_m40, two crossings were run with the cal and thd benches, and a fixed-code mismatch probe (the biquad's f-3dB at code 10 over the gm of a separate G5 copy on the same bias, 20 samples at tt_1v80_27) was run on the first circuit and six resized transconductors. R1 to R5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - f3db_mismatch: 20 samples at tt_1v80_27 read 0.851 to 1.084 MHz (sigma 5.3%), three outside. The pfet_01v8 mirror near weak inversion carries about 3.7 of the probe's 3.9%; a larger mirror at the same current lowers its pole until the pole alone raises Q by several percent.
     - high
     - Revision 2: twice the current for twice the gm, every capacitor doubled, pair w=8 l=8, mirror w=24 l=2, tail and bias diode w=128 l=2 with the diode at a full tail current, DAC units w=1 l=4, vcm 0.82 V. Three attempts are recorded in doc/failures.md.
     - cal over 20 samples at tt_1v80_27 on the extracted core: 0.936 to 1.058 MHz, sigma 2.77%, all inside (met). At ff_1v98_m40, outside CI: 0.954 to 1.105 MHz, one outside (not met, in signoff/pending). Mirror pole at code 0 9.77 to 12.49 MHz (ota bench). The pole's own Q rise, read on the model bench as the model biquad's Q with the fitted pole against the same with the pole 1000 times higher, is about 1.03 f0/p: 7.5 to 9.9% at code 11 (row mirror_q_rise), and 10.05% at ff_1v98_m40's calibrated code 2 on a schematic biquad at 1.091 MHz (`make model CORNER=ff_1v98_m40 MODEL_CODE=2`), about 9.2% scaled to the extracted core's 0.997 MHz.
   * - R2
     - With the cosimulation library missing, ngspice logs "d_cosim failed to load simulation binary" and runs on; the cal bench then fails with a message that points away from the cause.
     - medium
     - The benches that use the logic check the log for that line and stop with a message that names the library and make build; cosim.sp stops when rst_logic never rises.
     - tests/test_ngspice_log.py feeds the check logs from tests/cases/ that hold the line and that do not.
   * - R3
     - The ota bench ran at code 11 at every corner, while the lowest current sets the lowest mirror pole and phase margin.
     - low
     - The ota bench runs at codes 0 and 31 and prints the worse phase margin and mirror pole, and each code's figures.
     - ota bench: phase margin 86.4 to 87.5 deg, mirror pole at code 0 9.77 to 12.49 MHz and at code 31 21.6 to 30.7 MHz over the five corners.
   * - R4
     - The integration goes on through the compare cycle, so the comparator's decision delay adds to the integral; at ss_1v62_m40 it was under about 3 ns, under 1%.
     - low
     - None; the delay is inside the vthr centring.
     - cal at the five corners on the extracted core reads 0.989 to 1.017 MHz. The decision delay itself was not measured again on the extracted core.
   * - R5
     - Against an ideal Butterworth response normalised at f-3dB, the calibrated response is 0.1 to 0.17 dB low at f0/2 and 0.4 to 0.75 dB high at 2 f0.
     - low
     - None required by the specification; the datasheet plots the response against the ideal.
     - doc/plots/response.png in doc/datasheet.md: the calibrated response of the extracted core at the five corners against an ideal Butterworth response at 1.00 MHz.

The same review also asked for the rows plan_phases, plan_gain, vlnggen_name and inv_1_redefined to leave signoff/pending, since the plan and the tool notes now carry them, for the bench decks to move out of run_filter.py (benches/calibration.sp and the tied_*.sp decks), and for the sixteen gates on node x to become one wider switch (four devices in hortune_replica).

Review of revision 2
--------------------

Revision 2 (twice the current, the capacitors doubled, the mirror and pair above, vcm 0.85 V and a 47-unit reference diode at the time) was given to a fresh reviewer with only the specification and the changed plan. It worked headroom at ss_1v62_m40 and ss_1v62_85 at codes 0 and 31, THD at ff_1v98_m40, noise, supply current and CPU time, and kept only faults that it could show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - V1
     - With vcm at 0.85 V, the input device on the mirror side at ss_1v62_m40, with its input at vcm + 50 mV, is 39 mV from triode at code 8 and in triode at code 31; the biquad's THD there is -41.5 dBc, mostly second harmonic.
     - medium
     - vcm moved to 0.82 V, and the tail to a W/L of 64 (w=128 l=2) so that ss_1v62_85 keeps its lower input limit.
     - thd on the extracted core: -45.3 dBc at ss_1v62_m40 and -45.9 dBc at ss_1v62_85.
   * - V2
     - THD at ff_1v98_m40 reads -41.4 dBc at code 1, and 0.2 dB of margin at code 0, where the calibration then landed.
     - medium
     - The DAC was re-centred so that ff_1v98_m40 calibrates above the lowest codes; THD follows the tail current that the calibration sets.
     - thd on the extracted core: -43.9 dBc at ff_1v98_m40, at code 3.
   * - V3
     - Charge left on Caz from power-up could sit on the first trial's start level.
     - low
     - None needed: while rst is high, inn is shorted to vcm through Xrstinn and x sits at vcm, so Caz is emptied during reset.
     - cal_cycles and the calibrated f-3dB at the five corners; the first trial is not measured apart.

The reviewer also worked, and found no fault in: the output swing margin of G5 (0.24 to 0.30 V), gm against the common mode (within 1.4%), noise (worst 94.8 uVrms by its estimate), supply current (61.9 uA at typical by its estimate), CPU time (about 2.2 s of transient a run without the logic), the mirror doublet's equivalent pole (7.3 to 8.3 MHz at code 0 on ss) and the Q rise (at most 6% by its estimate). The later changes, vcm 0.82 V, the tail W/L of 64, the 37-unit reference diode and vthr 1.183 V, came from V1, V2 and the extracted core; they were checked by the runs named above, not by a second review.

Review of revision 2 as landed
------------------------------

Revision 2 as landed (extracted core, model, logic and flow) was read as a designer would read it: netlists, the layout image, the calibration waveform and the sign-off report of a clean clone. Cases were run on copies of the tree. R6 to R9 are its findings. Unless a row says otherwise, a result comes from `signoff sim signoff/hortune.toml cal thd noise tone narrow mode --out build/r3b` on revision 3 (extracted core with the narrow banks, the other blocks from their schematics), whose rows are the same as those of `signoff run signoff/hortune.toml`.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R6
     - The search truncates, so the mismatch set's mean sat 1.8% low (0.982 MHz), its lowest sample 0.6% inside the row, and one sample of the ff_1v98_m40 set outside.
     - medium
     - A half unit, off while done is low and on after it, makes the search round to the nearest code. The DAC segments were also found off their binary weights and rebuilt from unit transistors (doc/failures.md).
     - Rounding on the revision 2 core at vthr 1.183 V: 0.960 to 1.062 MHz, mean 0.9995 MHz, sigma 2.65%, all inside (kept). On the revision 3 core, 35-unit reference: 0.957 to 1.005 MHz, mean 0.982 MHz, sigma 1.60%, all inside (row f3db_mismatch). The ff_1v98_m40 set is in the README, from `make mc CORNER=ff_1v98_m40`.
   * - R7
     - With the input DC at vcm + 50 mV, THD at 100 mVpp read -32.0 dBc at ff_1v98_m40 and -33.2 dBc at ss_1v62_m40.
     - medium
     - The datasheet states the input DC window, vcm - 5 mV to vcm + 15 mV, from a sweep at the two worst corners.
     - `make input-window` (cal and thd at ff_1v98_m40 and ss_1v62_m40, input DC from -20 to +30 mV): THD at most -40 dBc from -9.5 to +21 mV, worst -42.0 dBc at -5 mV and -42.6 dBc at +15 mV (ff_1v98_m40). Row thd_input_dc holds both edges at the five corners.
   * - R8
     - With iref at 9 uA, ss_1v62_85 calibrated at the top code, and a mismatch sample there reached it at 10 uA.
     - medium
     - The reference diode went from 37 to 35 units, so the corners need 11 to 35 units at 10 uA (codes 2 to 26). The datasheet states an iref window of 9.5 to 10.5 uA.
     - Rows f3db_iref and code_spare_iref at 9.5 and 10.5 uA at the five corners: 0.978 to 1.027 MHz, codes 2 to 27. The ss_1v62_85 mismatch set at 9.5 uA (`make mc CORNER=ss_1v62_85 IREF=9.5u`) is in the README.
   * - R9
     - R1 above still gave the mirror's own Q rise by the first-order estimate, and the README called the crossings' supply-row miss a tool behaviour, while `signoff help spec` documents that --corner replaces each row's corners.
     - low
     - R1 now gives the model bench's figure. The README says that --corner replaces each row's corners, and `make crossings` prints the rows it missed before it exits.
     - Reading of R1 and of the README; mk/crossings.mk.

Review of the plan for revisions 3 and 4
----------------------------------------

The plan for revisions 3 and 4 was given to one fresh reviewer with only the specification and the plan. It worked cases by hand and with a small numerical model of the transconductor, and ran no circuit simulation. P1 to P5 are its findings, each with the run on revision 3 that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - P1
     - The mirror pole acts on vout as a negative capacitance, and neither it nor the gate loads on vout doubles with the banks, so the narrow corner was estimated at 0.948 to 0.955 of half the wide one.
     - high as estimated
     - Not reproduced. The banks equal C1 and C2 (ten and four units), with switches of w=10 and w=4 at l=0.15 (1.1 ns with their bank at ss_1v62_85). The narrow Q sits 3 to 5% under 1/sqrt(2), since the fixed gate loads on vout do not double.
     - Row f3db_narrow: 0.491 to 0.501 MHz at the five corners, extracted core. Core bench narrow_ratio 0.501 to 0.503. Row q_rise_narrow: -5.3 to -3.3%.
   * - P2
     - If the half unit followed a net that the analysis decks leave low, every .ac and .noise would run on the truncated current.
     - high if so
     - The half unit's switch is driven by done inside hortune_analog, which benches/tied_code.inc holds high through its driver.
     - Row ac_against_tone at tt_1v80_27: -0.003 dB between the 1 MHz transient, whose calibration ends with done high, and the .ac at the same code.
   * - P3
     - Rounding moves each sample by nothing or by a whole step, so the top sample could leave the window.
     - medium
     - The fixed-seed set was rerun with rounding before vthr was touched, and rounding was kept because the set stayed met. On the redrawn core, vthr went from 1.183 to 1.187 V, after sample 13 had ended a code low at 0.9296 MHz, and with the whole analog side drawn (revision 4) back to 1.181 V, for the comparator's lane on the ramp (doc/failures.md).
     - See R6. doc/failures.md records both sets.
   * - P4
     - Five bits cannot cover iref from 9 to 11 uA together with the mismatch spread at ss_1v62_85.
     - medium
     - The window is stated from the runs as 9.5 to 10.5 uA.
     - See R8.
   * - P5
     - After power-up in the wide mode the banks' bottom plates float, so raising narrow kicks v1 and vout, which an operating-point start hides.
     - low
     - The mode bench powers up with narrow low, calibrates, raises narrow 9 us after power-up, and then measures a 500 kHz tone.
     - Rows mode_change_corner, mode_change_code and mode_change_settling at tt_1v80_27: 0.496 MHz after the change (0.002 dB from the .ac), code unchanged, vout within 1 mV 2.55 us after narrow rises. The same bench at the other four corners (`signoff sim signoff/hortune.toml cal narrow mode` at the five corners with vthr at 1.183 V, outside the sign-off, ss_1v62_85 at code 24 in place of 26) settles in 2.48 to 2.99 us.

Revision 4
----------

Revision 4 draws the DAC, the comparator, the drivers and hortune_analog, and changes no block, current, capacitor ratio or phase of the plan, so it had no review of its own. Its one change of a constant, vthr from 1.187 to 1.181 V for the comparator's lane on the ramp (doc/failures.md), is checked by the runs named there and by the sign-off, not by a review. With the drawn analog side the sign-off run reads f3db at 0.986 to 1.013 MHz, f3db_mismatch at 0.933 to 1.018 MHz (sigma 2.40%), f3db_narrow at 0.499 to 0.510 MHz and mode_change_corner at 0.503 MHz, and the ff_1v98_m40 set (`make mc CORNER=ff_1v98_m40`) 0.956 to 1.058 MHz, every sample inside.

Review of revision 4
--------------------

Revision 4 as landed was read as a designer would read it: the netlists of every block, the layout image, the mismatch and THD plots, the sign-off report of a clean clone, signoff/pending and the configurations. Cases were run on copies of the tree. R10 to R17 are its findings, each with the run on revision 5 that covers it. Unless a row says otherwise, a result comes from `signoff run signoff/hortune.toml` on revision 5 (extracted hortune_analog, the logic cosimulated).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R10
     - The mirror's own Q rise read 10.04% at ff_1v98_m40's calibrated code 2 (model bench), so the margin that the specification asks to be shown was under one point. The pole was set by the mirror's 48 um2 of gate (w=24 l=2).
     - high
     - The mirror is w=20 l=1.5 (30 um2). A shorter mirror was tried down to 12.8 um2, which meets the 6% target, but its mismatch then fails the locked f3db_mismatch row (doc/failures.md, Mirror size: pole against matching). About half of the fitted lag was then found to come from the input pair's long channel, and the pair went from w=8 l=8 to w=5 l=5 with C1 and C1b at nine units (P19, P20), which meets the 6% target with this mirror.
     - `make model CORNER=... MODEL_CODE=...` at each corner's calibrated code: 5.61% at ff_1v98_m40 code 2, 4.95% at ff_1v98_85 code 8, 4.57% at ss_1v62_m40 code 9, 4.59% at tt_1v80_27 code 9 and 4.25% at ss_1v62_85 code 25 (schematic biquad at 1.07 to 1.14 MHz); with the pair at w=8 l=8 they read 6.15 to 7.80%. Own row mirror_q_rise at code 11, tightened from 10 to 8% and then to 6%: 3.98 to 5.43%, met. The planted fault pair_long_channel (the pair written and drawn at w=8 l=8) fails it.
   * - R11
     - THD at 200 mVpp on the model read -34.1 dBc at ss_1v62_m40 and -39.8 dBc at ff_1v98_m40; at ss_1v62_m40 the pair's upper input limit already binds.
     - medium
     - The pair's overdrive was raised twice (W/L 0.7 and 0.8 with every capacitor scaled and vcm 0.88 V), and both attempts broke the trim range at ss_1v62_85 (doc/failures.md, Overdrive of the pair at the cold corners). The stack analysis is in the README's design section. The target is out of reach with this stack, and thd_200mvpp_model stays listed.
     - Own stretch row thd_200mvpp on the transistor thd bench: -44.6 to -31.2 dBc, missed at ss_1v62_m40 (-33.8 dBc), ss_1v62_85 (-38.0 dBc) and ff_1v98_m40 (-31.2 dBc). Stretch row thd_200mvpp_model at code 11: -45.1 to -34.4 dBc, missed at ss_1v62_m40 (-34.4 dBc) and ff_1v98_m40 (-39.9 dBc).
   * - R12
     - The stated input DC window was vcm - 5 mV to vcm + 15 mV.
     - medium
     - The window is restated from a sweep at the five corners on revision 5. The target of -/+25 mV is not reached and stays in signoff/pending as input_window.
     - Row thd_input_dc at vcm - 10 mV and vcm + 20 mV: -40.8 to -55.8 dBc at the five corners, 0.8 dB to spare at ff_1v98_m40. Sweep: the thd bench at -25 to +25 mV at the five corners (README), -35.2 dBc at -25 mV and -39.3 dBc at +25 mV at ff_1v98_m40.
   * - R13
     - The mismatch set's lowest sample read 0.933 MHz, 0.4% inside the row, and no budget said which terms set the spread.
     - medium
     - The budget is below. The largest term, the transconductors' gm mismatch, is mostly the mirror's, and its size was chosen between pole and matching (R10). The larger step needs the overdrive that the stack does not give, so the step stays at 50 mV.
     - f3db_mismatch: 0.948 to 1.022 MHz, sigma 1.90%, every sample inside 0.93 to 1.07 MHz. Own row f3db_mismatch_5pct (0.95 to 1.05 MHz): sample 7 at 0.948 MHz, the other 19 inside; listed.
   * - R14
     - The datasheet allowed one transconductor gate on vout and said that a larger load was not simulated.
     - low
     - The cal bench takes an added capacitance on vout (vout_load), and the datasheet states a window of up to 0.5 pF beside the bench's next stage. At 1 pF more the Q rise reaches 12.2% at ff_1v98_m40, over the locked 10% (`signoff sim signoff/hortune.toml cal --corner ff_1v98_m40 --at vout_load=1p`).
     - Own rows f3db_load, q_rise_load and peaking_load at 0.5 pF: f-3dB 0.990 to 1.008 MHz, Q rise 4.0 to 7.4%, peaking at most 0.008 dB at the five corners.
   * - R15
     - The datasheet said the mode change at the four other corners was not rerun on the drawn analog side.
     - low
     - The mode bench was run at the five corners on the drawn analog side.
     - Mode bench on the drawn analog side: 2.52 us at tt_1v80_27 (sign-off run) and 2.75, 2.43, 2.94 and 2.38 us at ss_1v62_m40, ss_1v62_85, ff_1v98_m40 and ff_1v98_85 (`signoff sim signoff/hortune.toml mode`, outside CI), code unchanged, 0.500 to 0.510 MHz after the change.
   * - R16
     - Magic's antennacheck after an extraction of hortune_analog reported three violations on metal3 (done at the DAC's rounding switch, 409; az at a gate in the core, 1458; a driver's output into the core, 1378).
     - medium
     - Each switch gate's metal3 vertical in the core hops over a short gap on metal4 above its contact, so the gate sees only its own stub until the driver's net is joined; done is joined to the DAC's pin on metal2 beside its driver.
     - Own row antenna_violations (benches/run_antenna.py, Magic's antennacheck after an extraction) in each drawn block's configuration: 0 in hortune_core, hortune_dac, hortune_comparator and hortune_analog.
   * - R17
     - The datasheet gave no supply rejection.
     - low
     - The cal bench's .ac also drives the supply with the input quiet.
     - Stretch rows supply_gain_100k and supply_gain_1m: -36.6 to -31.2 dB at 100 kHz and -32.2 to -28.1 dB at 1 MHz over the five corners.

Review of the plan for revision 5
---------------------------------

The plan for revisions 5 and 6 was given to one fresh reviewer with only the specification, the plan and the locked limits, before design work. P6 and P7 are its findings for revision 5; P8 to P10 belong to revision 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - P6
     - Doubling the pair's overdrive at revision 4's current leaves 0.086 V on the tail at ss_1v62_m40 with the best vcm, and the pair's gm at -/+125 mV on the mirror-side gate falls to 0.86 and 0.83 of its small-signal value, so most of the linearity gain is lost; the tanh model has no headroom.
     - high
     - Confirmed. The 200 mVpp row is judged on the transistor thd bench, and the stack at ss_1v62_m40 is written out in the README. The mirror was not widened for headroom.
     - Own stretch row thd_200mvpp: -44.6 to -31.2 dBc, missed at ss_1v62_m40 (-33.8 dBc), ss_1v62_85 (-38.0 dBc) and ff_1v98_m40 (-31.2 dBc).
   * - P7
     - With W/L of 1/4 and vcm 0.95 V, code 31 at ss_1v62_85 leaves 0.025 V on the tail and gm_span falls to 1.43 to 1.89.
     - high
     - Confirmed in kind at a milder W/L: W/L 0.7 left ss_1v62_85 at code 31 at every iref, with gm_span 1.953. The pair stays at W/L 1, and code 31 at ss_1v62_85 leaves 0.089 V on the tail (Vdsat 0.078 V).
     - gm_span: 2.05 to 2.28. code_spare_iref: codes 1 to 29 at 9 and 11 uA.

The operating point was then changed twice, and each changed plan was given to one fresh reviewer with only the specification and the plan. The first plan (pair W/L 0.7, mirror w=24 l=1, vcm 0.88 V, every MIM unit at 0.844 of its area) drew P11 to P14; the reviewer ran one transconductor and an idealised biquad and replica on the schematic. The second plan (pair W/L 1, mirror w=24 l=1, vcm 0.83 V, vthr 1.196 V) drew P15 to P18, from the same kind of runs. The mirror went to w=20 l=1.5 after both reviews, for the mismatch row (R10); that change was checked by the runs named here, not by a third review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - P11
     - With W/L 0.7 at ss_1v62_85 the tail sets THD: 0.087 V on the tail at the calibrated current, 11 mV over Vdsat at rest and 22 mV under it at the negative peak with the input 25 mV low; one transconductor reads -41.1 dBc at 100 mVpp, against -44.3 dBc in revision 4.
     - high
     - Confirmed by the trim runs of attempt 1 (doc/failures.md); the pair stays at W/L 1.
     - thd at ss_1v62_85: -45.9 dBc at 100 mVpp, code 26 (revision 4: -44.7 dBc).
   * - P12
     - The l=1 mirror halves the replica's output resistance: at ss_1v62_85 the ramp current falls 12% from the auto-zero level to 1.24 V, against 6.3% in revision 4, which moves the calibration by about 3% there.
     - medium
     - Confirmed: with vthr 30 mV lower, ss_1v62_85 fell ten codes and tt_1v80_27 three (attempt 2). vcm went back to 0.83 V, so the ramp ends at 1.196 V, and the mirror to l=1.5.
     - corner_to_slope (hortune_core.toml): 1.025 to 1.078 at the five corners, limits re-derived. cal at ss_1v62_85: 1.005 MHz at code 26.
   * - P13
     - The trim range runs out at both ends of the iref window with W/L 0.7.
     - medium
     - Confirmed (attempt 1); the pair stays at W/L 1.
     - code_spare_iref: codes 1 to 29 at 9 and 11 uA.
   * - P14
     - THD at 200 mVpp misses -40 dBc at three corners by the plan's own probe.
     - low
     - Accepted; the row stays a stretch row and listed.
     - thd_200mvpp: -44.6 to -31.2 dBc, missed at ss_1v62_m40 (-33.8 dBc), ss_1v62_85 (-38.0 dBc) and ff_1v98_m40 (-31.2 dBc).
   * - P15
     - At ff_1v98_m40, code 2, the pair runs at gm/ID of 14.6 /V, so the biquad reads -43.5 dBc at 100 mVpp, short of the -46 dBc target, and -30.9 dBc at 200 mVpp.
     - medium
     - Confirmed; out of reach with this stack (R11). The -46 dBc target is printed by the own stretch row thd_target.
     - thd_target: -51.6 to -44.8 dBc, missed at ff_1v98_m40 (-44.8), ss_1v62_m40 (-45.9) and ss_1v62_85 (-45.9).
   * - P16
     - At ss_1v62_85 and 9.5 uA, the four codes above the calibrated one add only about 4% of gm, since the tail leaves saturation.
     - low
     - Accepted: code_spare_iref holds a code to spare, and the ss_1v62_85 set at 9.5 uA (outside CI) shows how many samples reach the top code.
     - code_spare_iref: codes 1 to 29 at 9 and 11 uA. The ss_1v62_85 set at 9 uA (`make mc CORNER=ss_1v62_85 IREF=9u`, outside CI): 0.943 to 1.021 MHz, seven of 20 samples at code 31.
   * - P17
     - The plan's probe figures were taken at vcm 0.84 V, not 0.83 V; the tail at ss_1v62_85 code 25 reads 0.106 V at 0.83 V.
     - low
     - The README's stack is taken at 0.83 V and the calibrated codes.
     - README, design section.
   * - P18
     - The equivalent mirror pole at ff_1v98_m40 code 2 reads 16.0 MHz with junction areas, not the 20.3 MHz quoted, so ff cold is the worst corner for the Q rise.
     - low
     - Confirmed by the model bench: ff_1v98_m40 at code 2 is the worst corner (R10).
     - 7.80% at ff_1v98_m40 code 2, 7.18% at ff_1v98_85 code 10, 6.79% at ss_1v62_m40 code 9, 6.63% at tt_1v80_27 code 10 and 6.15% at ss_1v62_85 code 25 (schematic biquad at 1.08 to 1.11 MHz).

After revision 6 a plan took the input pair to w=5 l=5, C1 and C1b to nine units, every MIM unit to 22.8 um and vthr to 1.176 V (doc/failures.md, Lag of the pair's channel in the fitted doublet). That plan, with its first calibrated figures on the drawn analog side, went to one fresh reviewer with only the specification and the plan. The reviewer ran four transconductors with a next-stage input and 0.5 pF on vout, the kit's MIM model and an ideal bias into a tail-sized diode, on the schematic, and scaled the plan's extracted figures by the ratio of its own runs. It drew P19 and P20, both from one case: the plan named the corners by process, supply and temperature but did not say that the project's slow corners take the kit's high MIM and resistor corner and its fast corners the low one, so the reviewer applied the MIM corner on top of figures that already carry it. The unit went to 23.1 um after the review, to centre ff_1v98_m40 between its codes (doc/failures.md, Q and the replica after the shorter pair); that change was checked by the runs named here, not by a second review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - P19
     - At ss_1v62_85 with the MIM at its high corner (+12.3% on a 22.8 um unit) and iref 9 uA, the search stops at code 31 and f-3dB reads about 0.934 MHz; the 500 kHz mode reads 0.464 MHz.
     - high, as reported
     - None needed. The project's ss_1v62_85 corner already carries the kit's high MIM and resistor corner (hortune.limits.toml), so the plan's figures at that corner include it. The reviewer's THD case at the same corner, with the input 10 mV low at code 31, read -41.9 dBc, and the row that holds it runs on the extracted analog side.
     - cal at ss_1v62_85: code 25 at 10 uA, 28 at 9 uA and 22 at 11 uA, 0.994 to 1.001 MHz (code_spare_iref, f3db_iref). thd_input_dc at ss_1v62_85 is met.
   * - P20
     - At ff_1v98_m40 with the MIM at its low corner (-12.0%) and iref 11 uA, the filter needs about 7.4 DAC units, under the base of 8.5, so the search stops at code 0 at 1.093 MHz.
     - high, as reported
     - None needed, for the same reason: ff_1v98_m40 carries the kit's low MIM and resistor corner.
     - cal at ff_1v98_m40: code 2 at 10 uA, 3 at 9 uA and 1 at 11 uA, 0.997 to 1.007 MHz.

The reviewer also found the plan's reason for the lower vthr stated the wrong way round: the smaller gate raises the replica's share of the step, which alone calls for about 13 mV more, and vthr falls because the nine-unit C1 raises the filter's corner per unit of gm by more. Its own estimate, 1.166 to 1.19 V, brackets 1.176 V, and doc/failures.md gives the reason as corrected. The cases that showed no fault: noise of 68 to 92 uVrms, gain at 100 kHz of -0.12 to -0.26 dB, peaking under 0.01 dB, the 500 kHz mode at 0.496 of the wide corner, the tail's room at the other corners, a gm span of about 2.1 at ss_1v62_85, the replica's step current against the filter's gm (a 3% spread) and the supply current.

P8 to P10 belong to revision 6 (hortune_macro and power-down). They are covered by `signoff run signoff/hortune_macro.toml` (the extracted macro with the logic as transistors) and `signoff run signoff/hortune_analog.toml`.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - P8
     - If power-down stops only the comparator clock, the logic's flops and clock buffers go on switching at 10 MHz (about 4.6 uA for 20 flops behind one clkbuf_16 at tt_1v80_27), over a 1 uA power-down row.
     - high
     - Confirmed and fixed. The logic's clock passes a latch and an AND gate at its root, and all 23 flops sit behind them. The gate closes on done, and on the third clock edge after pd rises (pd passes two flops, and the sequencer parks on that edge before the clock stops); a reset with pd high stops it too. The flow builds its clock tree on the gated clock alone, after a first run put four clkbuf_16 on the ungated clock (doc/failures.md).
     - pd_current_typ and pd_current on the extracted macro with the clock running, 0.5 to 1.5 us after pd rises: 0.36 uA at tt_1v80_27 and 0.35 to 1.53 uA at the five corners. supply_macro: 66.9 uA at tt_1v80_27 (code 10); in revision 6's run, where the macro and the cal bench found the same code, it was 0.1 uA over the analog side alone. Logic bench: no clock edge at a flop in power-down or after done.
   * - P9
     - The flow's 6_final.v has no power pins, so netgen would see every cell's supply open in the macro's schematic.
     - medium
     - Confirmed and fixed. flow/run_flow.py writes 6_final_pwr.v with `write_verilog -include_pwr_gnd`, and scripts/write_logic_spice.py types it out with VPWR and VPB on vdd and VGND and VNB on vss. The logic's GDS passed the kit's KLayout deck and Magic's rules alone before it was joined.
     - LVS of hortune_macro in `signoff run signoff/hortune_macro.toml`: match, every transistor of the logic and the analog side.
   * - P10
     - Pulling the reference diode's gate to vss in power-down shorts the external iref source, which keeps flowing.
     - medium
     - Confirmed and fixed. An nfet_01v8 w=10 l=0.15 switch, its gate on pdb, opens the pin from the diode (14.5 mV at 11 uA at ss_1v62_m40 when closed), and a w=1 pull-down holds the diode's gate at vss. The benches feed iref from a pfet mirror on vdd with its own source.
     - pd_current in hortune_analog.toml: 0.030 to 0.148 uA; on the macro 0.35 to 1.53 uA. The planted fault reference_switch_gate (the switch's gate on vdd, so the pull-down shorts the pin) reads 10.04 to 10.21 uA and fails pd_current.
   * - P21
     - README and datasheet claimed one calibration held the corner over -40 to 85 C, but the code stays fixed while gm drifts with temperature.
     - medium
     - Claim narrowed to the calibration's conditions; reset to recalibrate.
     - Documents only, not run.

Mismatch budget
---------------

After calibration, f-3dB follows g2 + g3 - g4 - g5: the -3 dB point of a second-order low-pass near Q = 1/sqrt(2) moves with Q at a sensitivity of about 1, and the calibration scales every tail so that g5 meets its target. Each term below is a sigma of f-3dB at tt_1v80_27, code 10.

.. list-table::
   :header-rows: 1
   :widths: 35 12 53

   * - Term
     - Sigma
     - Source
   * - Code step after rounding
     - 0.71%
     - The step near code 10 is 2.45% of gm (dac bench); rounding leaves a uniform error of one step, so its sigma is the step over sqrt(12).
   * - G5's offset on the start level
     - 0.54%
     - Auto-zero leaves the ramp at vcm plus G5's offset, which shortens or lengthens the 0.366 V ramp. G5's offset is taken as the output offset sigma before calibration (2.77 mV, 20 samples) over sqrt(2), since the filter's DC offset is G1's and G2's together.
   * - Comparator
     - 0.35%
     - 1.29 mV sigma (comparator row, 30 samples) on the 0.366 V ramp.
   * - Charge injection left on the step
     - 0.1% (estimate)
     - The step switches stay on through the integration and drive x back to vcal within a few ns; what is left is the mismatch of the az switch's charge on Caz, a few percent of about 2 fC on 4 pF, 0.05 mV on the 50 mV step. Not run.
   * - Transconductors' gm mismatch
     - 2.4%
     - Twice the gm sigma of one transconductor, 1.22% at code 11 over 20 samples (dac bench, schematic). Of that, the mirror gives about 0.95% and the pair and tail about 0.72%, from the same run at mirror sizes of 12 and 48 um2 at W/L 12 (1.66 and 1.04%).
   * - Sum
     - 2.6%
     - Root of the sum of squares.
   * - Measured
     - 1.90% (revision 5), 2.41% (revision 6), 2.34% (pair w=5 l=5)
     - f3db_mismatch over the 20 samples; each change of the extracted netlist draws the set afresh.

The terms were worked on revision 5's transconductor (pair w=8 l=8, a ramp of 0.366 V), and were not run again for the pair of w=5 l=5 and the ramp of 0.346 V. The terms add to 2.6%, against 1.90%, 2.41% and 2.34% for the three draws of the set. A sigma from 20 samples is known to about 16%, and the gm term comes from one transconductor on the DAC's schematic, so the budget is read for the weight of each term rather than for the total.

The gm mismatch is the largest term, and the mirror is most of it. The mirror's size sets both that term and the mirror pole, so it was chosen between the two (R10): at 12.8 um2 the gm sigma is 1.91% and the set fails the locked row, and at 48 um2 it is 1.04% with no margin left to the Q rise. The shorter pair then took the lag of its channel out of the Q rise and left the mirror at 30 um2, so the largest term did not move. A larger step would halve only the charge-injection term and the sensitivity to vcm - vcal, and needs more overdrive in G5 than the stack gives, so the step stays at 50 mV and the datasheet's sensitivity table stands.
