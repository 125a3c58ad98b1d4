* hortune filter core

.subckt hortune_core vin vout vcm vcal vthr ramp thr rst az step nbias narrow vdd vss
Xbiquad vin vout vcm nbias narrow vdd vss hortune_biquad
Xreplica vcm vcal vthr ramp thr rst az step nbias vdd vss hortune_replica
.ends hortune_core
