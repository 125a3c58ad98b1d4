* hortune filter core

.subckt hortune_core vin vout vcm vcal vthr ramp thr rst az step nbias vdd vss
Xbiquad vin vout vcm nbias vdd vss hortune_biquad
Xreplica vcm vcal vthr ramp thr rst az step nbias vdd vss hortune_replica
.ends hortune_core
