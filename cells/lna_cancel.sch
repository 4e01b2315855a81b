v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {C_c2 5.4 pF, over 10 C_in2
(k2 about 0.93 at 5.5 GHz)} 20 40 0 0 0.3 0.3 {}
T {R_g2 5.2 kOhm, at least 5 kOhm
so that it does not load x} 400 -260 0 0 0.3 0.3 {}
T {M2 8.9 mA, gm/ID about 7.5} 780 -10 0 0 0.3 0.3 {}
N 120 160 620 160 {lab=vss}
N 130 -100 200 -100 {lab=x}
N 360 -190 360 -160 {lab=vb2}
N 290 -190 360 -190 {lab=vb2}
N 200 -40 200 0 {lab=g2}
N 200 0 360 0 {lab=g2}
N 360 -100 360 0 {lab=g2}
N 360 0 580 0 {lab=g2}
N 620 -60 620 -30 {lab=s}
N 620 -60 740 -60 {lab=s}
N 620 30 620 160 {lab=vss}
N 620 0 700 0 {lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=x}
C {opin.sym} -200 -230 0 0 {name=p2 lab=s}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=vb2}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=vss}
C {lab_pin.sym} 120 160 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -70 0 0 {name=CC2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {lab_pin.sym} 130 -100 0 0 {name=l2 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 360 -130 0 0 {name=RG2
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 290 -190 0 0 {name=l3 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 480 0 0 1 {name=l4 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2
l=0.13u
w=195u
ng=78
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -60 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 0 0 1 {name=l6 sig_type=std_logic lab=vss}
