v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {M1 common gate, 44u at 1.0 mA. Wide for a
low V_GS, so vg1 fits its window at slow_cold} 820 -40 0 0 0.3 0.3 {}
T {R_d about 340 ohm, V(y) about 0.86 V.
Long against a narrow M3, because its
noise share falls as R_s/R_d. Sets the
cancelling with M3 and the pole at y} 820 -260 0 0 0.3 0.3 {}
T {R_B about 240 ohm, V(x) about 0.24 V.
Set together with I1 against vg1's
window at slow_cold} 820 130 0 0 0.3 0.3 {}
T {gate feed 5.2 kOhm} 140 -140 0 0 0.3 0.3 {}
T {bypass 3 pF,
10 ohm at 5.5 GHz} 140 110 0 0 0.3 0.3 {}
N 120 -260 620 -260 {lab=vdd}
N 120 260 360 260 {lab=vss}
N 360 260 620 260 {lab=vss}
N 620 -260 620 -200 {lab=vdd}
N 620 -140 620 -60 {lab=y}
N 620 -60 620 -30 {lab=y}
N 620 -60 740 -60 {lab=y}
N 620 30 620 80 {lab=x}
N 620 80 620 130 {lab=x}
N 620 80 740 80 {lab=x}
N 620 190 620 260 {lab=vss}
N 620 0 700 0 {lab=vss}
N 360 -190 360 -160 {lab=vg1}
N 290 -190 360 -190 {lab=vg1}
N 360 -100 360 0 {lab=g1}
N 360 0 580 0 {lab=g1}
N 360 0 360 40 {lab=g1}
N 360 100 360 260 {lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=x}
C {opin.sym} -200 -230 0 0 {name=p2 lab=y}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=vg1}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vss}
C {lab_pin.sym} 120 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 260 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1
l=0.13u
w=44u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -170 0 0 {name=RD
w=5u
l=6.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 620 160 0 0 {name=RB
w=10u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 740 -60 0 1 {name=l3 sig_type=std_logic lab=y}
C {lab_pin.sym} 740 80 0 1 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 360 -130 0 0 {name=RG1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 360 70 0 0 {name=CG1
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 290 -190 0 0 {name=l6 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 480 0 0 1 {name=l7 sig_type=std_logic lab=g1}
