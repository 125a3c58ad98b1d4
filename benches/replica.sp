hortune replica bench: ramp height after four clock periods

.param vcm=0.9 step_mv=50 code=11

* supplies, references and bias
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vcal vcal_src 0 {vcm-step_mv/1000}
Rcal vcal_src vcal 100
Vthr vthr_src 0 {vcm+0.355}
Rthr vthr_src vthr 100
Vb0 b0 0 {vdd*(floor(code/1)%2)}
Vb1 b1 0 {vdd*(floor(code/2)%2)}
Vb2 b2 0 {vdd*(floor(code/4)%2)}
Vb3 b3 0 {vdd*(floor(code/8)%2)}
Vb4 b4 0 {vdd*(floor(code/16)%2)}
Xd0 b0 code0 vdd 0 hortune_driver
Xd1 b1 code1 vdd 0 hortune_driver
Xd2 b2 code2 vdd 0 hortune_driver
Xd3 b3 code3 vdd 0 hortune_driver
Xd4 b4 code4 vdd 0 hortune_driver
Xdac iref code0 code1 code2 code3 code4 nbias vdd 0 hortune_dac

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
Xbiquad vcm vout vcm nbias vdd 0 hortune_biquad

.tran 0.5n 1.1u
.meas tran start_v find v(ramp) at=600n
.meas tran end_v find v(ramp) at=1000n
.meas tran azdone_v find v(ramp) at=599n
.meas tran thr_v find v(thr) at=1000n
.meas tran ramp_mv param='1000*(end_v-start_v)'
.meas tran start_mv param='1000*(start_v-vcm)'
.end
