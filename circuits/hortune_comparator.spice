* hortune StrongARM comparator

.subckt hortune_comparator inp inn clk out vdd vss
* tail switch
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps the pair near weak inversion for gain over the latch

* input pair
* Each decision pulls about 75 fC from each input at tt (60 to 105 fC over corners and 1.0 to 1.4 V), and precharge returns all but 4 fC.
* This is common mode only while inp and inn see equal capacitance, so inn must float on its own capacitor, equal to Crep.
Xinp xl inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for 1.2 mV pair sigma, wide for gm/Id
Xinn xr inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for 1.2 mV pair sigma, wide for gm/Id
Xpairdummy tail vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ end fingers of the drawn pair, held off

* cross-coupled latch
Xlatnl ol or xl vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, weak tail leaves it 8% of its Vth offset at the input
Xlatnr or ol xr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, weak tail leaves it 8% of its Vth offset at the input
Xlatpl ol or vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, turns on last so under 1% of its offset reaches the input
Xlatpr or ol vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, turns on last so under 1% of its offset reaches the input

* precharge switches
Xrstol ol clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharges in a few ns
Xrstor or clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharges in a few ns
Xrstxl xl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut its share of the offset, clears the pair drains so no decision is remembered
Xrstxr xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut its share of the offset, clears the pair drains so no decision is remembered

* output buffers
Xbufl ol vss vss vdd vdd set sky130_fd_sc_hd__inv_1 $ smallest, gives ol and or the same load whatever the latch holds
Xbufr or vss vss vdd vdd clr sky130_fd_sc_hd__inv_1 $ smallest, gives ol and or the same load whatever the latch holds

* NOR SR latch
Xlatq clr outb vss vss vdd vdd out sky130_fd_sc_hd__nor2_1 $ smallest, out drives one logic input
Xlatqb set out vss vss vdd vdd outb sky130_fd_sc_hd__nor2_1 $ smallest, matches the out side

.ends hortune_comparator
