hortune core bench: filter corners against the replica's ramp slope

.include references.inc

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vcal vcal_src 0 {vcal}
Rcal vcal_src vcal 100
Vthr vthr_src 0 {vthr}
Rthr vthr_src vthr 100

* fixed tail bias: 9 uA into a diode the size of a tail
Ibias vdd nbias 9u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6

* one integration: reset 100 ns, auto-zero 500 ns, step high 400 ns
Vrst rst_src 0 pulse({vdd} 0 100n 1n 1n 10u 20u)
Rrst rst_src rst 1k
Vaz az_src 0 pulse(0 {vdd} 100n 1n 1n 499n 20u)
Raz az_src az 1k
Vstep step_src 0 pulse(0 {vdd} 600n 1n 1n 400n 20u)
Rstep step_src step 1k

* input at vcm with the AC drive
Vin vin 0 dc {vcm} ac 1

* corner select, low for the wide corner
Vnarrow narrow_src 0 0
Rnarrow narrow_src narrow 1k

Xcore vin vout vcm vcal vthr ramp thr rst az step nbias narrow vdd 0 hortune_core

.control
set num_threads=1
save v(vout) v(ramp)

* corner of the biquad
ac dec 400 10k 100meg
meas ac gain_db find vdb(vout) at=10k
let target_db = gain_db - 3.0103
meas ac f3db when vdb(vout)=$&target_db fall=1
let phase_deg = 180/pi*cph(vout)
meas ac f0 when phase_deg=-90 fall=1

* replica ramp height over the integration, as the calibration sees it
tran 0.2n 1.05u
meas tran ramp_start find v(ramp) at=600n
meas tran ramp_end find v(ramp) at=1000n

let f3db_mhz = ac1.f3db/1e6
let f0_mhz = ac1.f0/1e6
let slope_v_per_us = (ramp_end - ramp_start)/0.4
let f3db_per_slope = f3db_mhz/slope_v_per_us
let f0_per_slope = f0_mhz/slope_v_per_us
print f3db_mhz f0_mhz slope_v_per_us f3db_per_slope f0_per_slope

* corner of the biquad with narrow high
let supply = @vdd[dc]
alter @vnarrow[dc] = supply
ac dec 400 10k 100meg
meas ac narrow_gain_db find vdb(vout) at=10k
let narrow_target_db = narrow_gain_db - 3.0103
meas ac narrow_f3db when vdb(vout)=$&narrow_target_db fall=1

let narrow_f3db_mhz = narrow_f3db/1e6
let narrow_f3db_per_slope = narrow_f3db_mhz/tran1.slope_v_per_us
let narrow_ratio = narrow_f3db/ac1.f3db
print narrow_f3db_mhz narrow_f3db_per_slope narrow_ratio
.endc
.end
