* hortune transconductor

.subckt hortune_ota inp inn out nbias vdd vss
* input pair
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L of 1, since a lower W/L leaves too little room on the tail at ss_1v62_85 code 31 and widens the gm spread past the trim range; 25 um2, since the drain-side charge of a longer channel lags like the mirror pole (1.98 degrees at 1 MHz at w=8 l=8 against 1.34 here, ff_1v98_m40 code 2)
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XM1

* mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 30 um2 of gate on the mirror node against 48 in revision 4, for the pole; a smaller mirror mismatches too much for the f-3dB mismatch row (gm sigma 1.2% here, 1.5% at 24 um2, 1.9% at 12.8 um2); W/L of 13 keeps the mirror node at 0.41 V at ss_1v62_m40, the upper input limit with vcm 0.83 V and the full swing on G3's mirror-side gate
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XM3

* tail
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ same as the bias diode, so 10 uA at code 10 (tt) and 4.8 to 20 uA over the codes; W/L of 64 for the lower input limit at ss_1v62_85, where code 31 leaves about 0.1 V on the tail with vcm 0.83 V; 256 um2 so the tails match to about 0.5%
.ends hortune_ota
