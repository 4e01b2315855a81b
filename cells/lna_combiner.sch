v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {R_L about 280 ohm. The output pole sets the
gain at 6 GHz, so R_L is chosen for the band's
gain and its tilt, not for low-frequency gain} 720 -300 0 0 0.3 0.3 {}
T {M3, 15.4u at about 1.5 mA, sized
with R_d for the cancelling} 720 150 0 0 0.3 0.3 {}
T {C_c3 over 10 C_in3. Its plates load
y and g3, so it is no larger than needed} -20 260 0 0 0.3 0.3 {}
T {R_g3 about 16 kOhm} 380 360 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=y}
C {opin.sym} -400 -370 0 0 {name=p2 lab=rfout}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vb3}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 620 -200 0 0 {name=RL
w=10u
l=10.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 620 -230 620 -260 {lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 620 -170 620 0 {lab=rfout}
N 620 0 620 170 {lab=rfout}
N 620 0 720 0 {lab=rfout}
C {lab_pin.sym} 720 0 0 1 {name=l2 sig_type=std_logic lab=rfout}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3
l=0.13u
w=15.4u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 230 620 260 {lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l3 sig_type=std_logic lab=vss}
N 620 200 680 200 {lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l4 sig_type=std_logic lab=vss}
N 300 200 580 200 {lab=g3}
C {lab_pin.sym} 520 200 0 0 {name=l5 sig_type=std_logic lab=g3}
C {sg13g2_pr/cap_cmim.sym} 300 140 0 0 {name=CC3
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
N 300 170 300 200 {lab=g3}
N 300 110 300 60 {lab=y}
C {lab_pin.sym} 300 60 0 0 {name=l6 sig_type=std_logic lab=y}
C {sg13g2_pr/rppd.sym} 450 270 0 0 {name=RG3
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 450 240 450 200 {lab=g3}
N 450 300 450 330 {lab=vb3}
C {lab_pin.sym} 450 330 0 0 {name=l7 sig_type=std_logic lab=vb3}
