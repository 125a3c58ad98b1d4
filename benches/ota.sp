hortune ota bench: damping transconductor G4, loop broken for AC

.include references.inc
.include trim_bias.inc

.param code=0

* supplies, references and bias at the trim code
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* G4 with its feedback opened at the inverting input
XG4 vcm inn out nbias vdd 0 hortune_ota
Lbreak out inn 1e9
Cinject inn ac_in 1e3
Vac ac_in 0 dc 0 ac 1

* loads of vout in the biquad: C2, G3 output, G2 input, next stage
XC2_0 out 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_1 out 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_2 out 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_3 out 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XG3 vcm vcm out nbias vdd 0 hortune_ota
XG2 vcm out g2out nbias vdd 0 hortune_ota
Rg2 g2out vcm 10meg
Cg2 g2out 0 4p
Xnext out vcm nextout nbias vdd 0 hortune_ota
Rnext nextout vcm 10meg
Cnext nextout 0 2p
Cwo out 0 25f

* one more copy with its output held, for the mirror pole and the gain alone
Vdrive drive 0 dc {vcm} ac 1
XGm drive vcm held nbias vdd 0 hortune_ota
Vheld held 0 {vcm}
XGa vcm inna outa nbias vdd 0 hortune_ota
Lbreaka outa inna 1e9
Cinjecta inna ac_in 1e3
XCa outa 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

.control
* run both ends of the trim range
* Each meas prints its own line, which would add figures, so it is discarded.
let pm = vector(32)
let mirror_pole = vector(32)
let gain = vector(32)
let loop_gain = vector(32)
let unity = vector(32)
let tail = vector(32)
let mirror = vector(32)
foreach c 0 31
  echo "Running the loop at code $c"
  alterparam code=$c
  reset

  * take the stack of the held copy, both inputs at vcm
  op
  let tail_now = v(xgm.tail)
  let mirror_now = v(xgm.mirror)
  set tail_value = "$&tail_now"
  set mirror_value = "$&mirror_now"

  ac dec 40 10 1g
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac loop_gain_db find loop_db at=1k > /dev/null
  meas ac unity_hz when loop_db=0 > /dev/null
  meas ac phase_at_unity find loop_deg at=unity_hz > /dev/null
  let alone_db = db(v(outa)/v(inna))
  meas ac alone_gain_db find alone_db at=100 > /dev/null
  * the input feeds the mirror node through the pair's gate capacitance as well,
  * so the pole is found where the mirror path has lagged 45 degrees
  let mirror_deg = 180*cph(v(xgm.mirror)/v(drive))/pi
  meas ac mirror_ref find mirror_deg at=10k > /dev/null
  let mirror_lag = mirror_ref - mirror_deg
  meas ac mirror_pole_hz when mirror_lag=45 > /dev/null
  let pm_now = 180 + phase_at_unity
  let pole_now = mirror_pole_hz/1e6
  let unity_now = unity_hz/1e6
  set pm_value = "$&pm_now"
  set pole_value = "$&pole_now"
  set gain_value = "$&alone_gain_db"
  set loop_value = "$&loop_gain_db"
  set unity_value = "$&unity_now"
  setplot const
  let pm[$c] = $pm_value
  let mirror_pole[$c] = $pole_value
  let gain[$c] = $gain_value
  let loop_gain[$c] = $loop_value
  let unity[$c] = $unity_value
  let tail[$c] = $tail_value
  let mirror[$c] = $mirror_value
end

* report each code, then the worse of the two
setplot const
let pm_code0_deg = pm[0]
let pm_code31_deg = pm[31]
let mirror_pole_code0_mhz = mirror_pole[0]
let mirror_pole_code31_mhz = mirror_pole[31]
let gain_code0_db = gain[0]
let gain_code31_db = gain[31]
let loop_gain_code0_db = loop_gain[0]
let loop_gain_code31_db = loop_gain[31]
let unity_code0_mhz = unity[0]
let unity_code31_mhz = unity[31]
let tail_code0_v = tail[0]
let tail_code31_v = tail[31]
let mirror_code0_v = mirror[0]
let mirror_code31_v = mirror[31]
let pm_deg = pm_code0_deg
let mirror_pole_mhz = mirror_pole_code0_mhz
let gain_db = gain_code0_db
if pm_code31_deg < pm_deg
  let pm_deg = pm_code31_deg
end
if mirror_pole_code31_mhz < mirror_pole_mhz
  let mirror_pole_mhz = mirror_pole_code31_mhz
end
if gain_code31_db < gain_db
  let gain_db = gain_code31_db
end
print pm_code0_deg pm_code31_deg mirror_pole_code0_mhz mirror_pole_code31_mhz
print gain_code0_db gain_code31_db loop_gain_code0_db loop_gain_code31_db unity_code0_mhz unity_code31_mhz
print tail_code0_v tail_code31_v mirror_code0_v mirror_code31_v
print pm_deg mirror_pole_mhz gain_db
.endc
.end
