* hortune model biquad and its load

* references through the source impedance of filter_bench.inc
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100

* transconductors
NG1 vin vcm v1 0 hortune_gm_card
NG2 vcm vout v1 0 hortune_gm_card
NG3 v1 vcm vout 0 hortune_gm_card
NG4 vcm vout vout 0 hortune_gm_card

* integrating capacitors, the kit units of hortune_biquad
XC1_0 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_1 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_2 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_3 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_4 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_5 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_6 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_7 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC1_8 v1 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_0 vout 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
XC2_3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* next stage on vout, as in filter_bench.inc
Nload vout vcm load_out 0 hortune_gm_card
Rload load_out vcm 10meg
Cload load_out 0 1p
