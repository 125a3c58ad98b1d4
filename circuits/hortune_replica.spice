* hortune replica integrator

.subckt hortune_replica vcm vcal vthr ramp thr rst az step nbias vdd vss
* replica transconductor
XG5 vcm inn ramp nbias vdd vss hortune_ota $ fifth copy, same layout as G1 to G4

* capacitors, bottom plate on vss or on the driven node x
XCrep_0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ Crep = C2/2 = 2 units
XCrep_1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCaz_0 inn x sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ Caz = 4 units, top plate on the gate side
XCaz_1 inn x sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCaz_2 inn x sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCaz_3 inn x sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XCthr_0 thr vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ holds vthr during the decision; equal to Crep so kickback is common mode
XCthr_1 thr vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* reset and auto-zero
Xrstramp ramp vcm rst vdd vss hortune_tgate
Xrstinn inn vcm rst vdd vss hortune_tgate
Xazloop ramp inn az vdd vss hortune_tgate

* reference step
XMstepn stepb step vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 8 um NMOS and 16 um PMOS switch gates in about 1 ns
XMstepp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges
* each side holds x within 2 kohm of its reference, so the step reaches Caz in a few ns at every corner
Xxcmn x stepb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ x to vcm while step is low; lvt for mid-rail conduction at ss_1v62_m40
Xxcmp x step vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS width
Xxcaln x step vcal vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ x to vcal while step is high
Xxcalp x stepb vcal vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS width

* threshold sample
Xthrrst thr vthr rst vdd vss hortune_tgate
Xthraz thr vthr az vdd vss hortune_tgate
.ends hortune_replica
