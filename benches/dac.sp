hortune dac bench: transconductor gm against code

.include references.inc
.include trim_bias.inc

.param code=0

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* transconductor under test and the four other tails
Vin in 0 dc {vcm} ac 1
Xdut in vcm out nbias vdd 0 hortune_ota
Vout out 0 {vcm}
Xl1 vcm vcm l1 nbias vdd 0 hortune_ota
Xl2 vcm vcm l2 nbias vdd 0 hortune_ota
Xl3 vcm vcm l3 nbias vdd 0 hortune_ota
Xl4 vcm vcm l4 nbias vdd 0 hortune_ota
Cl1 l1 0 1p
Cl2 l2 0 1p
Cl3 l3 0 1p
Cl4 l4 0 1p
Rl1 l1 vcm 100k
Rl2 l2 vcm 100k
Rl3 l3 vcm 100k
Rl4 l4 vcm 100k

.control
let gm = vector(32)
foreach c 0 1 10 11 12 30 31
  alterparam code=$c
  reset
  ac lin 1 10k 10k
  let g = abs(i(vout))
  set gval = "$&g"
  setplot const
  let gm[$c] = $gval
end
let gm_span = gm[31]/gm[0]
let step_low_pct = 100*(gm[1]/gm[0]-1)
let step_mid_pct = 100*(gm[12]/gm[11]-1)
let step_high_pct = 100*(gm[31]/gm[30]-1)
let gm0_us = gm[0]*1e6
let gm11_us = gm[11]*1e6
let gm31_us = gm[31]*1e6
print gm_span step_low_pct step_mid_pct step_high_pct gm0_us gm11_us gm31_us
.endc
.end
