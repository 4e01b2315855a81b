v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {M2P carries most of what M2N and M3 sink,
so R_L carries only about 2.4 mA. 107.5u at
6.7 mA. Wider costs C_gd on x and S11,
narrower costs vbp at slow} 760 -360 0 0 0.3 0.3 {}
T {M2N, 75u at about 7.6 mA. Its
density is higher than M2P's, which
buys gain per fF of C_gd at x} 720 150 0 0 0.3 0.3 {}
T {C_c2p and C_c2n over 10 times
their gate's capacitance} -20 -40 0 0 0.3 0.3 {}
T {gate feeds about 16 kOhm, long so that
neither their noise nor their load
reaches the gates} 380 -40 0 0 0.3 0.3 {}
T {R_S2P, about 16.5 ohm in series with M2P's gate, damps the
feedback through C_gd above the band (Rollett K). It is rppd,
because rsil's tempco lowers it at the cold corners, where K is
least, and raises it at the hot ones, where gain and NF are} -340 -180 0 0 0.3 0.3 {}
T {vbp comes from the rfout loop} 80 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=x}
C {opin.sym} -400 -370 0 0 {name=p2 lab=rfout}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vb2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2P
l=0.13u
w=107.5u
ng=43
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 -230 620 -260 {lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 620 -200 680 -200 {lab=vdd}
C {lab_pin.sym} 680 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 620 -170 620 0 {lab=rfout}
N 620 0 620 170 {lab=rfout}
N 620 0 720 0 {lab=rfout}
C {lab_pin.sym} 720 0 0 1 {name=l3 sig_type=std_logic lab=rfout}
N 300 -200 500 -200 {lab=g2p}
C {lab_pin.sym} 580 -200 0 0 {name=l20 sig_type=std_logic lab=g2pi}
C {lab_pin.sym} 500 -200 0 1 {name=l22 sig_type=std_logic lab=g2p}
C {sg13g2_pr/rppd.sym} 540 -110 0 0 {name=RS2P
w=20u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 500 -200 500 -140 {lab=g2p}
N 500 -140 540 -140 {lab=g2p}
N 540 -80 540 -60 {lab=g2pi}
C {lab_pin.sym} 540 -60 0 0 {name=l21 sig_type=std_logic lab=g2pi}
C {sg13g2_pr/cap_cmim.sym} 300 -140 2 0 {name=CC2P
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
N 300 -200 300 -170 {lab=g2p}
N 300 -110 300 -60 {lab=x}
C {lab_pin.sym} 300 -60 0 0 {name=l4 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 450 -270 0 0 {name=RG2P
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 450 -240 450 -200 {lab=g2p}
N 450 -300 450 -330 {lab=vbp}
C {lab_pin.sym} 450 -330 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2N
l=0.13u
w=75u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 230 620 260 {lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l6 sig_type=std_logic lab=vss}
N 620 200 680 200 {lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 300 200 580 200 {lab=g2n}
C {sg13g2_pr/cap_cmim.sym} 300 140 0 0 {name=CC2N
model=cap_cmim
w=41u
l=41u
m=1
spiceprefix=X}
N 300 170 300 200 {lab=g2n}
N 300 110 300 60 {lab=x}
C {lab_pin.sym} 300 60 0 0 {name=l8 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 450 270 0 0 {name=RG2N
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 450 240 450 200 {lab=g2n}
N 450 300 450 330 {lab=vb2}
C {lab_pin.sym} 450 330 0 0 {name=l9 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 520 -200 0 0 {name=l10 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 520 200 0 0 {name=l11 sig_type=std_logic lab=g2n}
