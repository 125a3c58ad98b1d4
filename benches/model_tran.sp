hortune model bench: model biquad with a sine input

.include model_card.inc
.include model_drive.inc
.include signoff.inc
.include references.inc
.include model_biquad.inc

Vin vin 0 dc {vcm} sin({vcm} {amplitude} {frequency})

.tran {1/(frequency*steps)} {periods/frequency} 0 {1/(frequency*steps)}

.control
save v(vout)
run
write model_tran.raw
.endc
.end
