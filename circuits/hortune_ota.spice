* hortune transconductor

.subckt hortune_ota inp inn out nbias vdd vss
* input pair
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm 22.6 uS at 2.3 uA a side (tt, code 10), gm/Id near 10 so gm grows as I^0.55 and HD3 stays near -43 dBc at ff_1v98_m40; L=8 for ro and flicker area
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1; ro of XM2 and XM4 together 4.7 Mohm, gain 40 dB, the most that lvt gives at any length

* mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Vsg 1.17 V at ss_1v62_m40 puts the mirror at 0.45 V, upper input limit 0.45 + 0.55 = 1.0 V; mirror pole 23 to 32 MHz
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM3

* tail
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4.6 uA at code 10 slews 2.1 V/us on 2.2 pF (0.31 V/us needed); W/L of 16 gives Vds 0.17 V over Vdsat 0.09 V at ss_1v62_85, code 24, for the lower input limit

* wire load
Cwm mirror vss 2f $ estimated wiring
Cwt tail vss 2f $ estimated wiring
Cwo out vss 3f $ estimated wiring
.ends hortune_ota
