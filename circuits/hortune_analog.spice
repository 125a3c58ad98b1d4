* hortune analog side

.subckt hortune_analog vin vout vcm vcal vthr iref narrow lcode0 lcode1 lcode2 lcode3 lcode4 lrst laz lstep lcmp_clk ldone
+ cmp code0 code1 code2 code3 code4 done vdd vss
* drivers behind the logic
Xdcode0 lcode0 code0 vdd vss hortune_driver
Xdcode1 lcode1 code1 vdd vss hortune_driver
Xdcode2 lcode2 code2 vdd vss hortune_driver
Xdcode3 lcode3 code3 vdd vss hortune_driver
Xdcode4 lcode4 code4 vdd vss hortune_driver
Xdrst lrst rst vdd vss hortune_driver
Xdaz laz az vdd vss hortune_driver
Xdstep lstep step vdd vss hortune_driver
Xdcmp_clk lcmp_clk cmp_clk vdd vss hortune_driver
Xddone ldone done vdd vss hortune_driver
Xdnarrow narrow narrow_on vdd vss hortune_driver

* filter and replica
Xcore vin vout vcm vcal vthr ramp thr rst az step nbias narrow_on vdd vss hortune_core

* trim and decision
Xdac iref code0 code1 code2 code3 code4 done nbias vdd vss hortune_dac
Xcomparator ramp thr cmp_clk cmp vdd vss hortune_comparator
.ends hortune_analog
