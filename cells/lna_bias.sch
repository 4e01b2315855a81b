v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MN0: iref diode, L = 2u for output resistance.
V(iref) 0.62 V, 0.70 V at slow} 370 140 0 0 0.25 0.25 {}
T {MN1: 2 of MN0's 8 fingers,
25 uA into the PMOS master} 870 140 0 0 0.25 0.25 {}
T {MP0: PMOS master, 16 fingers of 5u at 25 uA.
Weak inversion, so the feeders
saturate at a small V_SD} 870 -490 0 0 0.25 0.25 {}
T {MP1: 180 fingers of 4.73u, 270 uA} 1470 -490 0 0 0.25 0.25 {}
T {MR1: copies M1 at 1/4
(40u ng=16 to 10u ng=4).
I1 = 4 x 270 uA = 1.08 mA} 1470 -230 0 0 0.25 0.25 {}
T {RB1: R_B x 4 = 0.81 kohm (R_B is 10u x 7.52u).
40u wide and 16.6 x 7.52u long, for the contact ends,
which do not scale. vg1 = I1 R_B + V_GS1} 1470 -50 0 0 0.25 0.25 {}
T {MP2: 280 fingers, 450 uA} 2170 -490 0 0 0.25 0.25 {}
T {MC2: copies M4 at its density
(4.0 mA in 155u), 16.6u
at 450 uA, so s2 sits at V(S)} 2170 -230 0 0 0.25 0.25 {}
T {MR2: copies M2 at 1/19.5
(195u ng=78 to 10u ng=4).
I2 = 19.5 x 450 uA = 8.8 mA} 2170 70 0 0 0.25 0.25 {}
T {C2: 3.8 pF keeps replica
noise off M2's gate} 1670 -130 0 0 0.25 0.25 {}
T {MP3: 388 fingers, 620 uA} 2870 -490 0 0 0.25 0.25 {}
T {MC3: copies M4 at its density,
23u at 620 uA} 2870 -230 0 0 0.25 0.25 {}
T {MR3: copies M3 at 1/2.5
(30u ng=10 to 12u ng=4).
I3 = 2.5 x 620 uA = 1.55 mA. Same 3u
finger as M3, because a 1.5u finger
carries 12 % less current per um} 2870 70 0 0 0.25 0.25 {}
T {C3: 3.8 pF keeps replica
noise off M3's gate} 2370 -130 0 0 0.25 0.25 {}
T {MP4: 64 fingers, 102 uA into sense} 3670 -490 0 0 0.25 0.25 {}
T {MC4: copies M4, 3.95u at 102 uA,
M4's density. V(S) sits
near the drop on RS} 3670 -230 0 0 0.25 0.25 {}
T {C4: 0.9 pF makes sense the
dominant pole of the vb4 loop} 3170 -130 0 0 0.25 0.25 {}
T {RS: 2.65 kohm, 102 uA x RS = 0.27 V,
so M2 and M4 share the headroom
at 1.08 V} 3670 -50 0 0 0.25 0.25 {}
T {MP5: 16 fingers, 25 uA pull-up for vb4,
so that vb4 charges the 3 pF bypass of M4
within about 150 ns at power-up. It runs short of V_SD as vb4 nears vdd,
which is harmless because no copy
depends on its current} 4370 -490 0 0 0.25 0.25 {}
T {MF: follower from sense to vb4,
so vb4 can come within 0.1 V of vdd
while MP4 keeps 0.47 V} 4370 -200 0 0 0.25 0.25 {}
T {Every branch is a mirror output from iref, so the block has no zero-current state and needs no start-up circuit.
Each replica ratio is set by the replica width and its feeder's finger count (1.6 uA a finger). When a core device is resized,
scale its replica by the same factor and set the feeder to I_core / ratio / 1.6 uA fingers.
The replicas of M1, M2, M3 and M4 are four times the first cut's, and MBR twice, because their mismatch
spread the NF over the mismatch samples. The bias draws about 2.1 mA with iref.} 40 320 0 0 0.3 0.3 {}
N 40 -560 4300 -560 {lab=vdd}
N 40 200 4300 200 {lab=vss}
N 220 60 300 60 {lab=vss}
N 220 90 220 200 {lab=vss}
N 220 30 220 -30 {lab=iref}
N 220 -30 140 -30 {lab=iref}
N 140 -30 140 60 {lab=iref}
N 140 60 180 60 {lab=iref}
N 220 -30 220 -90 {lab=iref}
N 720 60 800 60 {lab=vss}
N 720 90 720 200 {lab=vss}
N 640 60 680 60 {lab=iref}
N 720 -560 720 -510 {lab=vdd}
N 720 -480 800 -480 {lab=vdd}
N 720 -450 720 -320 {lab=pgate}
N 720 -320 720 30 {lab=pgate}
N 720 -320 640 -320 {lab=pgate}
N 640 -320 640 -480 {lab=pgate}
N 640 -480 680 -480 {lab=pgate}
N 1320 -560 1320 -510 {lab=vdd}
N 1320 -480 1400 -480 {lab=vdd}
N 1240 -480 1280 -480 {lab=pgate}
N 1320 -220 1400 -220 {lab=vss}
N 1320 -450 1320 -320 {lab=vg1}
N 1320 -320 1320 -250 {lab=vg1}
N 1320 -320 1240 -320 {lab=vg1}
N 1240 -320 1240 -220 {lab=vg1}
N 1240 -220 1280 -220 {lab=vg1}
N 1320 -190 1320 -30 {lab=source1}
N 1320 -30 1320 30 {lab=source1}
N 1320 90 1320 200 {lab=vss}
N 2020 -560 2020 -510 {lab=vdd}
N 2020 -480 2100 -480 {lab=vdd}
N 1940 -480 1980 -480 {lab=pgate}
N 2020 -220 2100 -220 {lab=vss}
N 1940 -220 1980 -220 {lab=vb4}
N 2020 60 2100 60 {lab=vss}
N 2020 90 2020 200 {lab=vss}
N 2020 -190 2020 -30 {lab=s2}
N 2020 -30 2020 30 {lab=s2}
N 1940 60 1980 60 {lab=vb2}
N 2020 -450 2020 -320 {lab=vb2}
N 2020 -320 2020 -250 {lab=vb2}
N 2020 -320 1860 -320 {lab=vb2}
N 1860 -260 1860 -200 {lab=vss}
N 2720 -560 2720 -510 {lab=vdd}
N 2720 -480 2800 -480 {lab=vdd}
N 2640 -480 2680 -480 {lab=pgate}
N 2720 -220 2800 -220 {lab=vss}
N 2640 -220 2680 -220 {lab=vb4}
N 2720 60 2800 60 {lab=vss}
N 2720 90 2720 200 {lab=vss}
N 2720 -190 2720 -30 {lab=s3}
N 2720 -30 2720 30 {lab=s3}
N 2640 60 2680 60 {lab=vb3}
N 2720 -450 2720 -320 {lab=vb3}
N 2720 -320 2720 -250 {lab=vb3}
N 2720 -320 2560 -320 {lab=vb3}
N 2560 -260 2560 -200 {lab=vss}
N 3520 -560 3520 -510 {lab=vdd}
N 3520 -480 3600 -480 {lab=vdd}
N 3440 -480 3480 -480 {lab=pgate}
N 3520 -220 3600 -220 {lab=vss}
N 3440 -220 3480 -220 {lab=vb4}
N 3520 -450 3520 -320 {lab=sense}
N 3520 -320 3520 -250 {lab=sense}
N 3520 -320 3360 -320 {lab=sense}
N 3360 -260 3360 -200 {lab=vss}
N 3520 -190 3520 -30 {lab=s4}
N 3520 -30 3520 30 {lab=s4}
N 3520 90 3520 200 {lab=vss}
N 4220 -560 4220 -510 {lab=vdd}
N 4220 -480 4300 -480 {lab=vdd}
N 4140 -480 4180 -480 {lab=pgate}
N 4220 -220 4300 -220 {lab=vdd}
N 4220 -450 4220 -310 {lab=vb4}
N 4220 -310 4220 -250 {lab=vb4}
N 4220 -190 4220 200 {lab=vss}
N 4140 -220 4180 -220 {lab=sense}
C {lab_pin.sym} 40 -560 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -160 -560 0 0 {name=p1 lab=iref}
C {opin.sym} -160 -530 0 0 {name=p2 lab=vg1}
C {opin.sym} -160 -500 0 0 {name=p3 lab=vb2}
C {opin.sym} -160 -470 0 0 {name=p4 lab=vb3}
C {opin.sym} -160 -440 0 0 {name=p5 lab=vb4}
C {iopin.sym} -160 -410 0 0 {name=p6 lab=vdd}
C {iopin.sym} -160 -380 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN0
l=2u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -90 0 1 {name=l4 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MN1
l=2u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 60 0 0 {name=l6 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MP0
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -480 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -320 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -480 0 0 {name=MP1
l=0.5u
w=851.4u
ng=180
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1400 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -480 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MR1
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1400 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -320 0 0 {name=l12 sig_type=std_logic lab=vg1}
C {sg13g2_pr/rppd.sym} 1320 60 0 0 {name=RB1
w=40u
l=124.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 sig_type=std_logic lab=source1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -480 0 0 {name=MP2
l=0.5u
w=1400u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2100 -480 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -480 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=MC2
l=0.13u
w=16.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2100 -220 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -220 0 0 {name=l17 sig_type=std_logic lab=vb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MR2
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2100 60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1940 60 0 0 {name=l20 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1860 -320 0 0 {name=l21 sig_type=std_logic lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 1860 -290 0 0 {name=C2
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
C {lab_pin.sym} 1860 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=MP3
l=0.5u
w=1940u
ng=388
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2800 -480 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -480 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -220 0 0 {name=MC3
l=0.13u
w=23u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2800 -220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 -220 0 0 {name=l26 sig_type=std_logic lab=vb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 60 0 0 {name=MR3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2800 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -30 0 1 {name=l28 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2640 60 0 0 {name=l29 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 2560 -320 0 0 {name=l30 sig_type=std_logic lab=vb3}
C {sg13g2_pr/cap_cmim.sym} 2560 -290 0 0 {name=C3
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X}
C {lab_pin.sym} 2560 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -480 0 0 {name=MP4
l=0.5u
w=320u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3600 -480 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -480 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -220 0 0 {name=MC4
l=0.13u
w=3.945u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3600 -220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 -220 0 0 {name=l35 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 3360 -320 0 0 {name=l36 sig_type=std_logic lab=sense}
C {sg13g2_pr/cap_cmim.sym} 3360 -290 0 0 {name=C4
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3520 60 0 0 {name=RS
w=8u
l=82u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l38 sig_type=std_logic lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MP5
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4300 -480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4140 -480 0 0 {name=l40 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -220 0 0 {name=MF
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4300 -220 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -310 0 1 {name=l42 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 4140 -220 0 0 {name=l43 sig_type=std_logic lab=sense}
T {MBR: copies the bleed MB at 1/12, four 5u fingers,
with RBR at 12 x RBD (1u wide, same length).
MNB sinks 500 uA, so I_bleed = 6.0 mA
(6.4 mA in the core, whose V_SD is larger)} 4870 -490 0 0 0.25 0.25 {}
T {MNF: follower from dbb to vbb, wide and in weak
inversion so that its small V_GS keeps MBR saturated.
MBR is not a diode, because vbb sits only 0.05 to 0.35 V
above vss and a diode would leave MNB in triode} 5170 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -220 0 0 {name=MNF
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5220 -250 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 -220 0 0 {name=l55 sig_type=std_logic lab=dbb}
C {lab_pin.sym} 5220 -220 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 -190 0 1 {name=l57 sig_type=std_logic lab=vbb}
C {sg13g2_pr/rppd.sym} 5220 60 0 0 {name=RF
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5220 30 0 1 {name=l58 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 5220 90 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -220 0 0 {name=MBR
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4920 -190 0 1 {name=l44 sig_type=std_logic lab=dbb}
C {lab_pin.sym} 4880 -220 0 0 {name=l45 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 4920 -220 0 1 {name=l46 sig_type=std_logic lab=sbr}
C {lab_pin.sym} 4920 -250 0 1 {name=l47 sig_type=std_logic lab=sbr}
C {sg13g2_pr/rppd.sym} 4920 -330 0 0 {name=RBR
w=1u
l=1.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 4920 -360 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 -300 0 1 {name=l49 sig_type=std_logic lab=sbr}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 60 0 0 {name=MNB
l=2u
w=40u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l50 sig_type=std_logic lab=dbb}
C {lab_pin.sym} 4880 60 0 0 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4920 60 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 90 0 1 {name=l53 sig_type=std_logic lab=vss}
C {opin.sym} -160 -350 0 0 {name=p8 lab=vbb}
