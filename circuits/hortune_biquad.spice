* hortune biquad

.subckt hortune_biquad vin vout vcm nbias narrow vdd vss
* transconductors
XG1 vin vcm v1 nbias vdd vss hortune_ota $ input
XG2 vcm vout v1 nbias vdd vss hortune_ota $ loop feedback
XG3 v1 vcm vout nbias vdd vss hortune_ota $ second integrator
XG4 vcm vout vout nbias vdd vss hortune_ota $ damping, unity feedback

* integrating capacitors, bottom plate on vss
XC1_0 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ C1 = 8 units for Q = 1/sqrt(2) against C2, and one more below
XC1_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ the last unit balances the gate loads of G2, G4 and the next stage on vout, which would raise Q
XC2_0 vout vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ C2 = 4 units of 1.1 pF, twice the first cut for twice the gm
XC2_1 vout vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_2 vout vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_3 vout vss sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* narrow banks, bottom plate switched to vss
* With narrow low each bank floats and loads v1 or vout only through its bottom-plate parasitic.
XC1b_0 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ C1b = C1, so narrow high halves the corner at the same Q
XC1b_1 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_2 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_3 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_4 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_5 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_6 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_7 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1b_8 v1 c1b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2b_0 vout c2b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1 $ C2b = C2
XC2b_1 vout c2b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2b_2 vout c2b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2b_3 vout c2b sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* bank switches, gate driven from an inverter outside the core
XSc1b c1b narrow vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 107 ohm at ss_1v62_85, so 1.1 ns with C1b and a zero near 150 MHz
XSc2b c2b narrow vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with C2b, so both banks have the same time constant
.ends hortune_biquad
