* hortune biquad

.subckt hortune_biquad vin vout vcm nbias vdd vss
* transconductors
XG1 vin vcm v1 nbias vdd vss hortune_ota $ input
XG2 vcm vout v1 nbias vdd vss hortune_ota $ loop feedback
XG3 v1 vcm vout nbias vdd vss hortune_ota $ second integrator
XG4 vcm vout vout nbias vdd vss hortune_ota $ damping, unity feedback

* integrating capacitors, bottom plate on vss
XC1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1 = 4 units for Q = 1/sqrt(2), and a fifth below
XC1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1d v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1e v1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ a fifth unit balances the gate loads on vout, which would raise Q by about 10%
XC2a vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C2 = 2 units, 1.0 pF each
XC2b vout vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire load
Cw1 v1 vss 20f $ estimated wiring across four units and three transconductors
Cwo vout vss 15f $ estimated wiring across two units and three transconductors
Cwi vin vss 5f $ estimated wiring to the pin
.ends hortune_biquad
