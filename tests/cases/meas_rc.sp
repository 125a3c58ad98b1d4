* RC low-pass for the rawfile reader tests

* 1 V step with a 1 ns edge, tau = 1 us, corner 159.15 kHz
V1 in 0 DC 0 PULSE(0 1 0 1n 1n 1 2) AC 1
R1 in out 1k
C1 out 0 1n IC=0

.tran 10n 5u 0 10n uic
.ac dec 20 1k 100meg
.end
