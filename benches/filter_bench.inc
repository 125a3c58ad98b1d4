* hortune whole-filter references and load

* references through real source impedances
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vcal vcal_source 0 {vcal}
Rcal vcal_source vcal 100
Vthr vthr_source 0 {vthr}
Rthr vthr_source vthr 100

* next stage on vout, biased from its own diode
* Its supply follows vdd through its own source, so that its current stays out of the supply current of the filter.
Eload_supply vdd_load 0 vdd 0 1
Iload 0 load_bias 9u
Xload_bias load_bias load_bias 0 0 sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
Xload vout vcm load_out load_bias vdd_load 0 hortune_ota
Rload load_out vcm 10meg
Cload load_out 0 1p

* added load on vout, zero unless a row sets it
Cvout_load vout 0 {vout_load}
