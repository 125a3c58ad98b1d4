* hortune transconductor

.subckt hortune_ota inp inn out nbias vdd vss
* input pair
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, gm/Id near 10 at the typical code: gm grows as I^0.55 for the trim span while HD3 stays near -42 dBc at ff_1v98_m40; L=8 sets ro (gain) and flicker area
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1

* mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide and short: Vsg 1.16 V at ss_1v62_m40 keeps the upper input limit near 0.96 V, mirror pole near 50 MHz
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM3

* tail
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L of 16 keeps Vdsat near 0.12 V at 11 uA, so the tail stays saturated at ss_1v62_85 and code 31; 64 um2 for matching

* wire load
Cwm mirror vss 2f $ estimated wiring
Cwt tail vss 2f $ estimated wiring
Cwo out vss 3f $ estimated wiring
.ends hortune_ota
