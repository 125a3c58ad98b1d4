* hortune replica integrator

.subckt hortune_replica vcm vcal vthr ramp thr rst az step nbias vdd vss
* replica transconductor
XG5 vcm inn ramp nbias vdd vss hortune_ota $ fifth copy, same layout as G1 to G4

* capacitors, bottom plate on vss or on the driven node x
XCrep ramp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Crep = C2/2
XCaza inn x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Caz = 2 units, top plate on the gate side
XCazb inn x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCthr thr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ holds vthr during the decision, so kickback is common mode

* reset and auto-zero
Xrstramp ramp vcm rst vdd vss hortune_tgate
Xrstinn inn vcm rst vdd vss hortune_tgate
Xazloop ramp inn az vdd vss hortune_tgate

* reference step
XMstepn stepb step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for the vcm side of x
XMstepp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxcm x vcm stepb vdd vss hortune_tgate
Xxcal x vcal step vdd vss hortune_tgate

* threshold sample
Xthrrst thr vthr rst vdd vss hortune_tgate
Xthraz thr vthr az vdd vss hortune_tgate

* wire load
Cwr ramp vss 10f $ estimated wiring to the comparator
Cwi inn vss 5f $ estimated wiring
Cwx x vss 34f $ bottom-plate parasitic of Caz, about 17 fF a unit, with wiring
Cwt thr vss 10f $ estimated wiring to the comparator
Cws stepb vss 2f $ estimated wiring
.ends hortune_replica
