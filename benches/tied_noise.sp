hortune output noise at the found code

.include signoff.inc
.include levels.inc
.include references.inc
.include found_code.inc
.include bench.inc
.include filter_bench.inc
.include tied_code.inc

* signal input
Vin vin_source 0 dc {vcm+vin_offset} ac 1
Rin vin_source vin 1k

.control
noise v(vout) vin dec 40 1k 10meg
setplot noise1
write analysis.raw onoise_spectrum
.endc
.end
