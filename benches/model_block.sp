hortune model bench: transconductor blocks at the model code

.include signoff.inc
.include references.inc
.include model_code.inc
.include trim_bias.inc

* supplies and references, with no source resistance to add noise
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* large-signal transfer, output held
Vsweep tin vcm dc 0
XT tin vcm tout nbias vdd 0 hortune_ota
Vtout tout 0 {vcm}

* drive from inp, output held
Vp pdrive 0 dc {vcm} ac 0
XP pdrive vcm pout nbias vdd 0 hortune_ota
Vpout pout 0 {vcm}

* drive from inn, output held
Vn ndrive 0 dc {vcm} ac 0
XN vcm ndrive nout nbias vdd 0 hortune_ota
Vnout nout 0 {vcm}

* drive at the output, inputs held
Vo odrive 0 dc {vcm} ac 0
XO vcm vcm odrive nbias vdd 0 hortune_ota

* output noise into a noiseless 1 kohm to a quiet vcm
XZ vcm vcm zout nbias vdd 0 hortune_ota
Vzref zref 0 {vcm}
Gz zout zref zout zref 1m

.control
op
write block_op.raw

dc vsweep -0.6 0.6 2m
write block_dc.raw i(vtout)

* run each drive alone
alter @vp[acmag] = 1
ac dec 20 1k 300meg
write block_inp.raw i(vpout) i(vp)
alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac dec 20 1k 300meg
write block_inn.raw i(vnout) i(vn)
alter @vn[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 1k 300meg
write block_out.raw i(vo)

noise v(zout) vp dec 20 10 100meg
setplot previous
write block_noise.raw onoise_spectrum
.endc
.end
