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
XMstepn stepb step vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the vcm side of x, drives eight gates
XMstepp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight gates a side hold x within 2 kohm of its reference, so the step reaches Caz in a few ns at every corner
Xxcm1 x vcm stepb vdd vss hortune_tgate
Xxcm2 x vcm stepb vdd vss hortune_tgate
Xxcm3 x vcm stepb vdd vss hortune_tgate
Xxcm4 x vcm stepb vdd vss hortune_tgate
Xxcm5 x vcm stepb vdd vss hortune_tgate
Xxcm6 x vcm stepb vdd vss hortune_tgate
Xxcm7 x vcm stepb vdd vss hortune_tgate
Xxcm8 x vcm stepb vdd vss hortune_tgate
Xxcal1 x vcal step vdd vss hortune_tgate
Xxcal2 x vcal step vdd vss hortune_tgate
Xxcal3 x vcal step vdd vss hortune_tgate
Xxcal4 x vcal step vdd vss hortune_tgate
Xxcal5 x vcal step vdd vss hortune_tgate
Xxcal6 x vcal step vdd vss hortune_tgate
Xxcal7 x vcal step vdd vss hortune_tgate
Xxcal8 x vcal step vdd vss hortune_tgate

* threshold sample
Xthrrst thr vthr rst vdd vss hortune_tgate
Xthraz thr vthr az vdd vss hortune_tgate

* wire load
Cwr ramp vss 10f $ estimated wiring to the comparator
Cwi inn vss 5f $ estimated wiring
Cwx x vss 34f $ bottom-plate parasitic of Caz, about 17 fF a unit, with wiring
Cwt thr vss 10f $ estimated wiring to the comparator
Cws stepb vss 5f $ estimated wiring to eight gates
.ends hortune_replica
