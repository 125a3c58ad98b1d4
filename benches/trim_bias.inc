* hortune bench bias at a fixed code

* reference and code bits through the drivers
Iref 0 iref 10u
Vb0 b0 0 {vdd*(floor(code/1)%2)}
Vb1 b1 0 {vdd*(floor(code/2)%2)}
Vb2 b2 0 {vdd*(floor(code/4)%2)}
Vb3 b3 0 {vdd*(floor(code/8)%2)}
Vb4 b4 0 {vdd*(floor(code/16)%2)}
Xd0 b0 code0 vdd 0 hortune_driver
Xd1 b1 code1 vdd 0 hortune_driver
Xd2 b2 code2 vdd 0 hortune_driver
Xd3 b3 code3 vdd 0 hortune_driver
Xd4 b4 code4 vdd 0 hortune_driver

* done high, as after the calibration
Vdone_in done_in 0 {vdd}
Xddone done_in done vdd 0 hortune_driver

* tail bias for the transconductors on nbias
Xdac iref code0 code1 code2 code3 code4 done nbias vdd 0 hortune_dac
