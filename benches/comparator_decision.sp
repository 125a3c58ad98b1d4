* hortune comparator decisions at 1 mV

.include references.inc

.param vstep=1m vspan=5m tper=100n tfirst=500n
.param ncycles=8 nramp=200
.param tswitch={tfirst + (ncycles - 0.25) * tper}
.param tramp={tfirst + (2 * ncycles - 0.25) * tper}
.param tend={tramp + nramp * tper}
.csparam ncycles={ncycles}
.csparam nramp={nramp}
.csparam tper={tper}
.csparam tfirst={tfirst}
.csparam vstep={vstep}
.csparam vspan={vspan}
.csparam tend={tend}

* supplies
Vdd vdd 0 {vdd}

* clock, 10 MHz with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} {tfirst} 1n 1n {tper/2-1n} {tper})
Rclk clk_source clk 50

* inputs held stiffly, through 100 ohm
* inp sits 1 mV above inn, then 1 mV below it, then ramps across it for the offset.
Vinn inn_source 0 {vthr}
Rinn inn_source inn 100
Rinp inp_source inp 100
Vinp inp_source 0 pwl(0 {vthr+vstep} {tswitch} {vthr+vstep} {tswitch+1n} {vthr-vstep}
+ {tramp} {vthr-vstep} {tramp+1n} {vthr-vspan} {tend} {vthr+vspan})

* comparator
Xdut inp inn clk out vdd 0 hortune_comparator
Cout out 0 5f

.control
save vdd clk out inp inn
let stop = tend + 2 * tper
tran 0.1n $&stop 0 2n
meas tran vsupply find v(vdd) at=10n
let half = vsupply / 2

* count wrong decisions, each read 2 ns before the next rising edge
let wrong = 0
let k = 0
while k lt 2 * ncycles
  let tread = tfirst + (k + 1) * tper - 2e-9
  meas tran vout find v(out) at=$&tread
  let high = vout gt half
  let expect = k lt ncycles
  let wrong = wrong + abs(high - expect)
  let k = k + 1
end
echo "decisions checked: $&k"
print wrong

* offset from the number of low decisions over the ramp
* The ramp moves by 2 vspan / nramp (50 uV) a cycle, and decision k sees the difference
* at its edge. An offset beyond vspan reads as the end of the ramp.
let low = 0
let k = 0
while k lt nramp
  let tread = tfirst + (2 * ncycles + k + 1) * tper - 2e-9
  meas tran vout find v(out) at=$&tread
  let low = low + (vout lt half)
  let k = k + 1
end
let first_edge = tfirst + 2 * ncycles * tper
let ramp_start = tfirst + (2 * ncycles - 0.25) * tper + 1e-9
let slope = 2 * vspan / (nramp * tper - 1e-9)
let first_diff = -vspan + slope * (first_edge - ramp_start)
let offset_mv = 1000 * (first_diff + slope * tper * (low - 0.5))
print low offset_mv
.endc

.end
