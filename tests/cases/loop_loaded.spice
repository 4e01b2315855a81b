* a loop broken at a subcircuit port that draws current, with a known margin for the loop bench

.subckt amplifier in out
rin in 0 10k
gamp out 0 in 0 1m
.ends

* 34 dB (50) from 1m x 10k at the port and 1m x (10k || 10k) back, poles at 1 kHz and 100 kHz
xamp n1 n2 amplifier
rn2 n2 0 10k
cn2 n2 0 15.9155n
gback 0 n1 n2 0 1m
rn1 n1 0 10k
cn1 n1 0 318.31p
