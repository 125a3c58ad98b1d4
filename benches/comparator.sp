* hortune comparator offset and kickback

.include references.inc

.param vspan=10m iramp=4n stiff=0
.param tper=100n tfirst=700n

* supplies
Vdd vdd 0 {vdd}
Vmeas vdd vddcmp 0

* clock and switch enable
Vclk clksrc 0 pulse(0 {vdd} {tfirst} 1n 1n {tper/2-1n} {tper})
Rclk clksrc clkin 50
Xclkdrv clkin clk vdd 0 hortune_driver
Ven ensrc 0 pwl(0 {vdd} 300n {vdd} 301n 0)
Ren ensrc enin 50
Xendrv enin en vdd 0 hortune_driver

* ramp node
* The current source stands in for the replica transconductor output, which is high impedance.
Vstart startsrc 0 {vthr-vspan}
Rstart startsrc startin 1k
Xrampreset startin inp en vdd 0 hortune_tgate
Xcramp0 inp 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
Xcramp1 inp 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
Cwramp inp 0 5f
Iramp 0 inp pwl(0 0 {tfirst+tper} 0 {tfirst+tper+1n} {iramp})

* threshold node
* Rstiff is 50 ohm only in the stiff comparison run, and open otherwise.
Vthr thrsrc 0 {vthr}
Rthr thrsrc thrin 1k
Xthrgate thrin thr en vdd 0 hortune_tgate
Xcthr0 thr 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
Xcthr1 thr 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
Cwthr thr 0 5f
Rstiff thrsrc thr {stiff > 0.5 ? 50 : 1e12}

* comparator
Xdut inp thr clk out vddcmp 0 hortune_comparator
Cout out 0 5f

.control
save vdd clk inp thr out vmeas#branch

* ramp inp past thr with thr floating
tran 0.1n 11.5u 0 2n
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2
set half = "$&half"
meas tran first when v(clk)=$half rise=1
let settle = first + 60e-9
let diff = v(inp) - v(thr)
meas tran tflip when v(out)=$half rise=1 td=$&settle
let edge = first - 1e-9 + floor((tflip - first) / 100e-9) * 100e-9
let before = edge - 100e-9
meas tran dnow find diff at=$&edge
meas tran dbefore find diff at=$&before
let offset_mv = 500 * (dnow + dbefore)
set offset_network = "$&offset_mv"

* take the kick of the first decision
let start = first - 1e-9
let done = first + 50e-9
let after = first + 99e-9
meas tran vpre find v(inp) at=$&start
meas tran vlow min v(inp) from=$&start to=$&done
meas tran vhigh max v(inp) from=$&start to=$&done
meas tran vpost find v(inp) at=$&after
let kick_mv = 1000 * (vhigh - vpre)
if vpre - vlow > vhigh - vpre
  let kick_mv = 1000 * (vlow - vpre)
end
let kick_left_mv = 1000 * (vpost - vpre)
print offset_mv kick_mv kick_left_mv

* repeat with thr held by a stiff source
* The kick then lands on inp alone and moves the decision by 10 to 15 mV, so this ramp is five times steeper.
alterparam stiff=1
alterparam iramp=20n
reset
tran 0.1n 6u 0 2n
let diff = v(inp) - v(thr)
meas tran firststiff when v(clk)=$half rise=1
let settle = firststiff + 60e-9
meas tran tflipstiff when v(out)=$half rise=1 td=$&settle
let edge = firststiff - 1e-9 + floor((tflipstiff - firststiff) / 100e-9) * 100e-9
let before = edge - 100e-9
meas tran dnowstiff find diff at=$&edge
meas tran dbeforestiff find diff at=$&before
let offset_stiff_mv = 500 * (dnowstiff + dbeforestiff)
let kick_shift_mv = $offset_network - offset_stiff_mv
print offset_stiff_mv kick_shift_mv

* clock one decision in 11 periods for the supply current
alterparam stiff=0
alterparam iramp=0
alterparam tper=1.1u
reset
tran 0.1n 4.1u 0 2n
meas tran iavg avg vmeas#branch from=0.65u to=3.95u
let idd_ua = 1e6 * iavg
print idd_ua
.endc

.end
