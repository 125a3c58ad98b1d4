hortune dac current bench: tail current against code

* supplies and reference current
Vdd vdd 0 {vdd}
Iref 0 iref 10u

* code bits straight from the supply, done high as after the calibration
.param code=0
Vb0 code0 0 {vdd*(floor(code/1)%2)}
Vb1 code1 0 {vdd*(floor(code/2)%2)}
Vb2 code2 0 {vdd*(floor(code/4)%2)}
Vb3 code3 0 {vdd*(floor(code/8)%2)}
Vb4 code4 0 {vdd*(floor(code/16)%2)}
Vdone done 0 {vdd}

Xdac iref code0 code1 code2 code3 code4 done nbias vdd 0 hortune_dac

* one transconductor tail on nbias, its drain held where the tail sits in the core
XMtail tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
Vtail tail 0 0.4

.control
set num_threads=1
let tail = vector(32)
foreach c 0 15 16 31
  alterparam code=$c
  reset
  op
  let current = -i(vtail)
  set value = "$&current"
  setplot const
  let tail[$c] = $value
end
let tail_span = tail[31]/tail[0]
let carry_step = (tail[16] - tail[15])/((tail[31] - tail[0])/31)
let tail0_ua = tail[0]*1e6
let tail15_ua = tail[15]*1e6
let tail16_ua = tail[16]*1e6
let tail31_ua = tail[31]*1e6
print tail_span carry_step tail0_ua tail15_ua tail16_ua tail31_ua
.endc
.end
