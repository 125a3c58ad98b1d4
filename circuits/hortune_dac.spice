* hortune tail-current DAC

.subckt hortune_dac iref code0 code1 code2 code3 code4 nbias vdd vss
* reference diode
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=37 l=4 ad=10.73 as=10.73 pd=74.58 ps=74.58 $ 37 units of w=1 l=4, so one unit carries 10 uA / 37 = 0.270 uA; the extracted core needs 11.5 to 36 units over the corners, which leaves about 2.5 codes below ff_1v98_m40 and 4 above ss_1v62_85; W/L of 1/4 holds a unit within about 2.5%, and 310 um2 on iref charges in 0.2 us after power-up

* base segment
XMbase base iref vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fixed 9 units: a tail runs from 4.9 to 22 uA, a 4.4:1 current span for about 2.2:1 in gm
XSbase sum vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the drop of the code switches

* code bit 0
XMseg0 seg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
XSseg0 sum code0 seg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 1
XMseg1 seg1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
XSseg1 sum code1 seg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 2
XMseg2 seg2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units
XSseg2 sum code2 seg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 3
XMseg3 seg3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units
XSseg3 sum code3 seg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* code bit 4
XMseg4 seg4 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 units
XSseg4 sum code4 seg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 1 kohm class on-resistance is negligible against the segment

* summing diode and turn-round mirror
XMsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide, so the summing node stays near 0.5 V at code 31 and the segments keep their drain voltage
XMcopy nbias sum vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 2:1 copy into the tail-bias diode

* tail-bias diode
XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ same size and current as each tail; its gm settles the 9 pF of six gates in 40 ns, so nbias is within 0.1 mV before auto-zero ends

* wire load
Cwr iref vss 5f $ estimated wiring to the pin
Cws sum vss 5f $ estimated wiring across the segments
Cwb nbias vss 20f $ estimated wiring to the five tails
.ends hortune_dac
