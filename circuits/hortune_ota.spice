* hortune transconductor

.subckt hortune_ota inp inn out nbias vdd vss
* input pair
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm 45 uS at 5.4 uA a side (tt, code 11); W/L of 1 keeps the current density, and so the linearity, of the first cut at twice the current; 64 um2 for Vth match
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM1; gain 42 to 45 dB

* mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 um2 and twice the current of the first cut for 1% current match; W/L of 12 keeps Vsg so the upper input limit clears vcm + 50 mV at ss_1v62_m40; pole 10.9 to 14.4 MHz at the calibrated codes (model fit)
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XM3

* tail
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ same as the bias diode, so 10.8 uA at code 11 (tt) and 4.9 to 22 uA over the codes; W/L of 64 for the lower input limit at ss_1v62_85, where the step from code 30 to 31 still adds 0.6% of gm (dac bench); 256 um2 so the tails match to about 0.5%
.ends hortune_ota
