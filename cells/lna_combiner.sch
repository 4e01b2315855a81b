v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {R_L 98 ohm, 10u wide to keep its
capacitance off rfout. I_L R_L about 0.39 V} 1000 -290 0 0 0.3 0.3 {}
T {M4 cascode at 4.0 mA, holds s at low
impedance so Cgd2 is not multiplied at x.
Wider than the current needs, which lowers
the Miller part of Cgd2 and M4's noise} 1000 -70 0 0 0.3 0.3 {}
T {gate feed 5.2 kOhm} 140 -140 0 0 0.3 0.3 {}
T {bypass 3 pF,
10 ohm at 5.5 GHz} 140 20 0 0 0.3 0.3 {}
T {MB bleeds 6.4 mA of I2 + I3 into s as a current source.
A bleed resistor shunted a quarter of the signal
current at s and lost current at 1.08 V} 1380 60 0 0 0.3 0.3 {}
T {RBD 36 ohm degeneration, keeps the
bleed's noise near that of a resistor.
MB's well is tied to its source} 1380 -20 0 0 0.3 0.3 {}
T {gate bypassed to vdd} 1000 200 0 0 0.3 0.3 {}
T {M3 1.6 mA,
sized with R_d for the cancelling} 780 330 0 0 0.3 0.3 {}
T {C_c3 0.78 pF, over 10 C_in3.
Its bottom plate loads y, so it is
no larger than the cancelling needs} 20 380 0 0 0.3 0.3 {}
T {R_g3 5.2 kOhm, at least 5 kOhm} 380 380 0 0 0.3 0.3 {}
N 120 -340 620 -340 {lab=vdd}
N 120 500 620 500 {lab=vss}
N 620 -340 620 -270 {lab=vdd}
N 620 -210 620 -60 {lab=rfout}
N 620 -60 620 -30 {lab=rfout}
N 620 -60 740 -60 {lab=rfout}
N 620 0 700 0 {lab=vss}
N 360 -190 360 -160 {lab=vb4}
N 290 -190 360 -190 {lab=vb4}
N 360 -100 360 0 {lab=g4}
N 360 0 580 0 {lab=g4}
N 360 0 360 40 {lab=g4}
N 360 100 360 130 {lab=vss}
N 360 130 440 130 {lab=vss}
N 620 30 620 160 {lab=s}
N 620 160 620 310 {lab=s}
N 620 160 740 160 {lab=s}
N 620 370 620 500 {lab=vss}
N 620 340 700 340 {lab=vss}
N 130 200 200 200 {lab=y}
N 360 170 360 200 {lab=vb3}
N 290 170 360 170 {lab=vb3}
N 200 260 200 340 {lab=g3}
N 200 340 360 340 {lab=g3}
N 360 260 360 340 {lab=g3}
N 360 340 580 340 {lab=g3}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=y}
C {ipin.sym} -200 -310 0 0 {name=p2 lab=s}
C {opin.sym} -200 -280 0 0 {name=p3 lab=rfout}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=vb3}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=vb4}
C {iopin.sym} -200 -190 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 120 -340 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 500 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 -240 0 0 {name=RL
w=10u
l=3.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 740 -60 0 1 {name=l3 sig_type=std_logic lab=rfout}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4
l=0.13u
w=155u
ng=62
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 360 -130 0 0 {name=RG4
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 360 70 0 0 {name=CG4
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 290 -190 0 0 {name=l5 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=g4}
C {lab_pin.sym} 440 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=l8 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MB
l=0.13u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 100 0 1 {name=l15 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1320 70 0 1 {name=l16 sig_type=std_logic lab=sb}
C {sg13g2_pr/rppd.sym} 1320 -20 0 0 {name=RBD
w=12u
l=1.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 10 0 1 {name=l18 sig_type=std_logic lab=sb}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RGB
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1100 30 0 0 {name=l20 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 1100 130 0 0 {name=CGB
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 100 0 0 {name=l21 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1100 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {ipin.sym} -200 -130 0 0 {name=p8 lab=vbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M3
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 230 0 0 {name=CC3
model=cap_cmim
w=22.8u
l=22.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 130 200 0 0 {name=l10 sig_type=std_logic lab=y}
C {sg13g2_pr/rppd.sym} 360 230 0 0 {name=RG3
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 290 170 0 0 {name=l11 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 480 340 0 1 {name=l12 sig_type=std_logic lab=g3}
