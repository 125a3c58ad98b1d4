* hortune tail-current DAC

.subckt hortune_dac iref code0 code1 code2 code3 code4 nbias vdd vss
* reference diode
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ 38 units of w=1, so one unit carries 10 uA / 38 = 0.263 uA

* base segment
XMbase base iref vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fixed 9 units: the tail runs from 2.4 to 10.5 uA, a 4.4:1 current span for about 2.2:1 in gm
XSbase sum vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the drop of the code switches

* code bit 0
XMseg0 seg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XSseg0 sum code0 seg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 1
XMseg1 seg1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
XSseg1 sum code1 seg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 2
XMseg2 seg2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units
XSseg2 sum code2 seg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 3
XMseg3 seg3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units
XSseg3 sum code3 seg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 4
XMseg4 seg4 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 units
XSseg4 sum code4 seg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* summing diode and turn-round mirror
XMsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, so the summing node stays near 0.5 V at code 31 and the segments keep their drain voltage
XMcopy nbias sum vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1:1 copy into the tail-bias diode

* tail-bias diode
XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same size as each tail, so a tail carries the summed current

* wire load
Cwr iref vss 5f $ estimated wiring to the pin
Cws sum vss 5f $ estimated wiring across the segments
Cwb nbias vss 20f $ estimated wiring to the five tails
.ends hortune_dac
