hortune ota bench: damping transconductor G4, loop broken for AC

.include trim_bias.inc

.param vcm=0.9 code=11

* supplies, references and bias at the typical code
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* G4 with its feedback opened at the inverting input
XG4 vcm inn out nbias vdd 0 hortune_ota
Lbreak out inn 1e9
Cinject inn ac_in 1e3
Vac ac_in 0 dc 0 ac 1

* loads of vout in the biquad: C2, G3 output, G2 input, next stage
XC2a out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2b out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XG3 vcm vcm out nbias vdd 0 hortune_ota
XG2 vcm out g2out nbias vdd 0 hortune_ota
Rg2 g2out vcm 10meg
Cg2 g2out 0 4p
Xnext out vcm nextout nbias vdd 0 hortune_ota
Rnext nextout vcm 10meg
Cnext nextout 0 2p
Cwo out 0 15f

* one more copy with its output held, for the mirror pole and the gain alone
Vdrive drive 0 dc {vcm} ac 1
XGm drive vcm held nbias vdd 0 hortune_ota
Vheld held 0 {vcm}
XGa vcm inna outa nbias vdd 0 hortune_ota
Lbreaka outa inna 1e9
Cinjecta inna ac_in 1e3
XCa outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
ac dec 40 10 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_at_unity find loop_deg at=unity_hz
let pm_deg = 180 + phase_at_unity
let alone_db = db(v(outa)/v(inna))
meas ac gain_db find alone_db at=100
* the input feeds the mirror node through the pair's gate capacitance as well,
* so the pole is found where the mirror path has lagged 45 degrees
let mirror_deg = 180*cph(v(xgm.mirror)/v(drive))/pi
meas ac mirror_ref find mirror_deg at=10k
let mirror_lag = mirror_ref - mirror_deg
meas ac mirror_pole_hz when mirror_lag=45
let mirror_pole_mhz = mirror_pole_hz/1e6
let unity_mhz = unity_hz/1e6
print loop_gain_db gain_db pm_deg unity_mhz mirror_pole_mhz
.endc
.end
