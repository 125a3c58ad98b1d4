* hortune logic driver

.subckt hortune_driver a y vdd vss
* two kit inverters
Xfirst a vss vss vdd vdd mid sky130_fd_sc_hd__inv_1 $ bridge output sees one small gate
Xsecond mid vss vss vdd vdd y sky130_fd_sc_hd__inv_2 $ drives up to five switch gates with sub-ns edges
.ends hortune_driver
