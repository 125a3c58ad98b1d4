hortune distortion at the found code

.include signoff.inc
.include levels.inc
.include references.inc
.include found_code.inc
.include filter_bench.inc
.include tied_code.inc

* 100 mVpp at 200 kHz, read by run_filter.py over the last four periods
Vin vin_source 0 dc {vcm} sin({vcm} 50m 200k)
Rin vin_source vin 1k

.control
save v(vout)
tran 2n 30u 0 5n
write analysis.raw
.endc
.end
