hortune response and offsets at the found code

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
* take the offset at the found code and the response
op
let found_offset = v(vout) - v(vcm)
print found_offset
ac dec 50 10k 10meg
write analysis.raw v(vout)

* take the supply's gain to vout with the input quiet
alter vin acmag = 0
alter vsupply acmag = 1
ac dec 50 10k 10meg
let supply_db = db(v(vout))
meas ac supply_gain_100k_db find supply_db at=100k
meas ac supply_gain_1m_db find supply_db at=1meg
alter vsupply acmag = 0

* take the offset at code 0, before calibration
* The sources are altered rather than the code parameter so that no
* reset can draw another mismatch sample.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let reset_offset = v(vout) - v(vcm)
print reset_offset
.endc
.end
