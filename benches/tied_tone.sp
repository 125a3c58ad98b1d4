hortune 1 MHz tone against .ac at the found code

.include signoff.inc
.include levels.inc
.include references.inc
.include found_code.inc
.include bench.inc
.include filter_bench.inc
.include tied_code.inc

* 20 mVpp at 1 MHz, read by run_filter.py over the last four periods
Vin vin_source 0 dc {vcm+vin_offset} ac 1 sin({vcm+vin_offset} 10m 1meg)
Rin vin_source vin 1k

.control
ac lin 1 1meg 1meg
let ac_gain = db(v(vout))
print ac_gain
save v(vout)
tran 1n 8u 0 2n
write analysis.raw v(vout)
.endc
.end
