* hortune transmission gate

.subckt hortune_tgate a b en vdd vss
* enable inverter
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device, drives two small gates
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges

* switch pair
Xswn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: a standard pair is near 800 kohm at 0.85 V at ss_1v62_m40, this one 16 kohm
Xswp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, minimum length; passes the ramp and vthr near 1.3 V
.ends hortune_tgate
