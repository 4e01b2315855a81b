* transconductor loops with known margins for the loop bench

.subckt stage d g s b gm=1m cg=0
gstage d s g s {gm}
cgate g s {cg}
.ends

* two poles, 40 dB, at 1 kHz and 100 kHz, the second with xa1's gate
xa1 a1 a2 0 0 stage gm=1m cg=59.155p
ra1 a1 0 10k
ca1 a1 0 15.9155n
ga2 0 a2 a1 0 1m
ra2 a2 0 10k
ca2 a2 0 100p

* three poles at 1 kHz, 12 dB
xb1 b1 b3 0 0 stage gm=1m
rb1 b1 0 10k
cb1 b1 0 15.9155n
gb2 0 b2 b1 0 0.1m
rb2 b2 0 10k
cb2 b2 0 15.9155n
gb3 0 b3 b2 0 0.04m
rb3 b3 0 10k
cb3 b3 0 15.9155n

* one pole at 1 kHz, -6 dB, so never at unity
xc1 c1 c2 0 0 stage gm=0.1m
rc1 c1 0 10k
cc1 c1 0 15.9155n
gc2 0 c2 c1 0 0.5m
rc2 c2 0 1k
