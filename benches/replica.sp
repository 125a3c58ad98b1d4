hortune replica bench: ramp height after four clock periods

.include references.inc
.include trim_bias.inc

.param step_mv={1000*(vcm-vcal)} code=11

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vcal vcal_src 0 {vcm-step_mv/1000}
Rcal vcal_src vcal 100
Vthr vthr_src 0 {vthr}
Rthr vthr_src vthr 100

* one bit of the sequence: reset 100 ns, auto-zero 500 ns, integrate 400 ns
Vrst lrst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vaz laz 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
Vstep lstep 0 pwl(0 0 600n 0 601n {vdd})
Xdrst lrst rst vdd 0 hortune_driver
Xdaz laz az vdd 0 hortune_driver
Xdstep lstep step vdd 0 hortune_driver

* replica with the biquad's four transconductors on the same bias line
.include ../circuits/hortune_replica.spice
.include ../circuits/hortune_biquad.spice
Xreplica vcm vcal vthr ramp thr rst az step nbias vdd 0 hortune_replica
Xbiquad vcm vout vcm nbias 0 vdd 0 hortune_biquad

* transconductance of a sixth copy on the same bias, output held at vcm
Vgm gm_in 0 dc {vcm} ac 1
Xgm gm_in vcm gm_out nbias vdd 0 hortune_ota
Vgm_out gm_out 0 {vcm}

.control
save v(ramp) v(thr) v(vcm) v(vcal) i(vgm_out)
tran 0.5n 1.1u
meas tran start_v find v(ramp) at=600n
meas tran end_v find v(ramp) at=1000n
meas tran settle_v find v(ramp) at=550n
meas tran vcm_v find v(vcm) at=600n
meas tran vcal_v find v(vcal) at=600n
let ramp_mv = 1000*(end_v - start_v)
let start_mv = 1000*(start_v - vcm_v)
let az_settle_mv = 1000*(start_v - settle_v)
let step_v = vcm_v - vcal_v

* compare the ramp with the small-signal integrator, two units (2.0 pF) of Crep
ac lin 1 10k 10k
let gm = abs(i(vgm_out))
let gm_us = 1e6*gm
let ramp_height_mv = tran1.ramp_mv
let start_level_mv = tran1.start_mv
let az_residue_mv = tran1.az_settle_mv
print ramp_height_mv start_level_mv az_residue_mv gm_us

* with no step, the ramp height is the drift of the auto-zeroed replica
if tran1.step_v > 1m
  let ideal_mv = 1e3*gm*tran1.step_v*400e-9/2.0e-12
  let ramp_ratio = tran1.ramp_mv/ideal_mv
  print ramp_ratio
end
.endc
.end
