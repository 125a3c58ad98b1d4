* RC low-pass noise for the noise integration tests

* 4kTR through the RC, corner 159.15 kHz
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n

.noise v(out) V1 dec 20 1k 10meg
.end
