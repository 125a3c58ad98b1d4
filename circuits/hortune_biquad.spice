* hortune biquad

.subckt hortune_biquad vin vout vcm nbias vdd vss
* transconductors
XG1 vin vcm v1 nbias vdd vss hortune_ota $ input
XG2 vcm vout v1 nbias vdd vss hortune_ota $ loop feedback
XG3 v1 vcm vout nbias vdd vss hortune_ota $ second integrator
XG4 vcm vout vout nbias vdd vss hortune_ota $ damping, unity feedback

* integrating capacitors, bottom plate on vss
XC1_0 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1 = 8 units for Q = 1/sqrt(2) against C2, and more below
XC1_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1_8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ the last two units balance the gate loads of G2, G4 and the next stage on vout, which would raise Q
XC1_9 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2_0 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C2 = 4 units of 1.0 pF, twice the first cut for twice the gm
XC2_1 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2_2 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2_3 vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hortune_biquad
