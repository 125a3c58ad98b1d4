hortune model bench: model biquad response and noise

.include model_card.inc
.include signoff.inc
.include references.inc
.include model_biquad.inc

Vin vin 0 dc {vcm} ac 1

.control
ac dec 50 10k 10meg
write model_ac.raw v(vout)

noise v(vout) vin dec 40 1k 10meg
setplot previous
write model_noise.raw onoise_spectrum

* move the mirror pole far out for its own share of Q
alterparam pole_scale = 1000
reset
ac dec 50 10k 10meg
write model_far.raw v(vout)
.endc
.end
