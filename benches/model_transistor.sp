hortune model bench: transistor biquad at the model code

.include signoff.inc
.include references.inc
.include model_code.inc
.include trim_bias.inc
.include ../circuits/hortune_biquad.spice

* the bench's next stage alone on vout
.param vout_load=0
.include filter_bench.inc

* supply and input
Vdd vdd 0 {vdd}
Vin vin 0 dc {vcm} ac 1

Xbiquad vin vout vcm nbias 0 vdd 0 hortune_biquad

.control
ac dec 50 10k 10meg
write transistor_ac.raw v(vout)
.endc
.end
