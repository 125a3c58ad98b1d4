* hortune transmission gate

.subckt hortune_tgate a b en vdd vss
* enable inverter
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device, drives two small gates
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges

* switch pair
Xswn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeps charge injection near 1 fC
Xswp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the ramp near 1.26 V where the NMOS is off at 1.62 V

* wire load
Cwa a vss 1f $ estimated wiring
Cwb b vss 1f $ estimated wiring
.ends hortune_tgate
