v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Currents and levels at typical} -400 -480 0 0 0.3 0.3 {}
T {MN1 is a quarter of MN0, so 100 uA
of iref gives 25 uA into MP0} -60 120 0 0 0.3 0.3 {}
T {MP0 is the diode of pgate at 25 uA.
MP1, MP2A, MP3A, MPK, MPC and MPT
mirror it} 340 -300 0 0 0.3 0.3 {}
T {MP1 gives 64 uA from pgate,
1/16 of M1's 1.0 mA} 1240 -290 0 0 0.3 0.3 {}
T {MR1 is 1/16 of M1 (2.75u against
44u) at the same L} 640 -20 0 0 0.3 0.3 {}
T {RB1 has R_B's length at 1/16 of its
width, about 16 times R_B, so sr1
sits at V(x)} 780 110 0 0 0.3 0.3 {}
T {CG1, about 0.6 pF, decouples vg1} 1680 -20 0 0 0.3 0.3 {}
T {MPK, a trickle of 0.6 uA from pgate,
starts the beta multiplier and keeps
it off the zero-current state} 1780 -380 0 0 0.3 0.3 {}
T {MBB is four times MBA, and RBETA sets
about 33 uA near weak inversion, which
rises with temperature. MBPA and MBPB
copy it 1:1} 2580 -50 0 0 0.3 0.3 {}
T {MCD puts vcas one V_GS above vset, so
the cascodes MC2 and MC3 hold their
replicas at a V_DS near vset. MPC feeds
it 3 uA from pgate} 2860 -410 0 0 0.3 0.3 {}
T {RS1 and RS2 divide vdd at 0.43, and the
3 uA of MCD lifts vset to 0.53 V. A
divider follows the supply and not the
spread of rppd} 3440 -250 0 0 0.3 0.3 {}
T {MP2A from pgate and MP2B from pb give
half each of the replica's 190 uA, so
that gm2n rather than the current holds
over temperature} 520 430 0 0 0.3 0.3 {}
T {MC2 cascodes MR2 from vcas} 300 760 0 0 0.3 0.3 {}
T {MR2 is 1/38 of M2N (1.98u against
75u) at the same L} 300 850 0 0 0.3 0.3 {}
T {CB2, about 0.9 pF, decouples vb2 and
compensates the replica loop} 760 680 0 0 0.3 0.3 {}
T {MP3A from pgate and MP3B from pb give
half each of the replica's 62 uA, so
that gm3 rather than the current holds
over temperature} 1820 430 0 0 0.3 0.3 {}
T {MC3 cascodes MR3 from vcas} 1600 760 0 0 0.3 0.3 {}
T {MR3 is 1/20 of M3 (0.77u against
15.4u) at the same L} 1600 850 0 0 0.3 0.3 {}
T {CB3, about 0.9 pF, decouples vb3 and
compensates the replica loop} 2060 680 0 0 0.3 0.3 {}
T {MPT, the OTA's tail, gives
3.6 uA from pgate} 3100 430 0 0 0.3 0.3 {}
T {MA1 and MA2 compare sense with vset
over the mirror MLA and MLB. vbp rises
with rfout, which throttles M2P.
MLA and MLB are wide so that MLB stays
saturated with vbp near 0.15 V at slow} 3320 870 0 0 0.3 0.3 {}
T {CBP, about 9.6 pF, is the loop's
dominant pole. It returns to vdd so
that M2P's gate follows supply ripple} 3380 570 0 0 0.3 0.3 {}
T {RSENSE, about 100 kOhm, and CF, about
40 fF, keep the band off the OTA} 2480 1110 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=rfout}
C {opin.sym} -400 -340 0 0 {name=p3 lab=vg1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vb2}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vb3}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MN0
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP0
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -230 220 -260 {lab=vdd}
N 220 -200 300 -200 {lab=vdd}
N 220 -170 220 -100 {lab=pgate}
N 220 -100 220 -30 {lab=pgate}
N 180 -200 140 -200 {lab=pgate}
N 140 -200 140 -100 {lab=pgate}
N 140 -100 220 -100 {lab=pgate}
N 220 -100 300 -100 {lab=pgate}
N 20 0 100 0 {lab=iref}
N 100 0 180 0 {lab=iref}
N -20 -30 -20 -80 {lab=iref}
N -20 -80 100 -80 {lab=iref}
N 100 -80 100 0 {lab=iref}
N -20 -80 -20 -120 {lab=iref}
N -20 30 -20 80 {lab=vss}
N -20 0 -100 0 {lab=vss}
N 220 30 220 80 {lab=vss}
N 220 0 300 0 {lab=vss}
C {lab_pin.sym} 220 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -100 0 1 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -120 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP1
l=0.5u
w=21.32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MR1
l=0.13u
w=2.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 140 0 0 {name=RB1
w=0.625u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CG1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 1120 -230 1120 -260 {lab=vdd}
N 1120 -200 1200 -200 {lab=vdd}
N 1080 -200 1040 -200 {lab=pgate}
N 1120 -170 1120 -100 {lab=vg1}
N 1120 -100 1120 -30 {lab=vg1}
N 1080 0 1040 0 {lab=vg1}
N 1040 0 1040 -100 {lab=vg1}
N 1040 -100 1120 -100 {lab=vg1}
N 1120 -100 1560 -100 {lab=vg1}
N 1560 -100 1560 -30 {lab=vg1}
N 1560 -100 1620 -100 {lab=vg1}
N 1120 0 1200 0 {lab=vss}
N 1120 30 1120 70 {lab=sr1}
N 1120 70 1120 110 {lab=sr1}
N 1120 70 1200 70 {lab=sr1}
N 1120 170 1120 200 {lab=vss}
N 1560 30 1560 80 {lab=vss}
C {lab_pin.sym} 1120 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -200 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -100 0 1 {name=l12 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1200 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 70 0 1 {name=l14 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 1120 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 1 {name=MBA
l=1u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MBB
l=1u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2420 140 0 0 {name=RBETA
w=0.5u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MBPA
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 1 {name=MBPB
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -200 0 0 {name=MPK
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1870 -230 1870 -260 {lab=vdd}
N 1870 -200 1950 -200 {lab=vdd}
N 1830 -200 1790 -200 {lab=pgate}
N 1870 -170 1870 -80 {lab=na}
N 1870 -80 2180 -80 {lab=na}
N 2180 -230 2180 -260 {lab=vdd}
N 2180 -200 2100 -200 {lab=vdd}
N 2180 -170 2180 -80 {lab=na}
N 2180 -80 2180 -30 {lab=na}
N 2180 -80 2300 -80 {lab=na}
N 2300 -80 2300 0 {lab=na}
N 2220 0 2300 0 {lab=na}
N 2300 0 2380 0 {lab=na}
N 2180 30 2180 80 {lab=vss}
N 2180 0 2100 0 {lab=vss}
N 2220 -200 2300 -200 {lab=pb}
N 2300 -200 2380 -200 {lab=pb}
N 2300 -200 2300 -120 {lab=pb}
N 2300 -120 2420 -120 {lab=pb}
N 2420 -230 2420 -260 {lab=vdd}
N 2420 -200 2500 -200 {lab=vdd}
N 2420 -170 2420 -120 {lab=pb}
N 2420 -120 2420 -30 {lab=pb}
N 2420 -120 2520 -120 {lab=pb}
N 2420 0 2500 0 {lab=vss}
N 2420 30 2420 70 {lab=nr}
N 2420 70 2420 110 {lab=nr}
N 2420 70 2500 70 {lab=nr}
N 2420 170 2420 200 {lab=vss}
C {lab_pin.sym} 1870 -260 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1790 -200 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1870 -80 0 0 {name=l20 sig_type=std_logic lab=na}
C {lab_pin.sym} 2180 -260 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -260 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -120 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2500 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 70 0 1 {name=l29 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2420 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3300 -150 0 0 {name=RS1
w=0.5u
l=36.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=RS2
w=0.5u
l=27u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPC
l=0.5u
w=1.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MCD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3300 -180 3300 -260 {lab=vdd}
N 3300 -120 3300 -80 {lab=vset}
N 3300 -80 3300 -30 {lab=vset}
N 3300 -80 3240 -80 {lab=vset}
N 3300 30 3300 80 {lab=vss}
N 3020 -230 3020 -260 {lab=vdd}
N 3020 -200 3100 -200 {lab=vdd}
N 2980 -200 2940 -200 {lab=pgate}
N 3020 -170 3020 -100 {lab=vcas}
N 3020 -100 3020 -30 {lab=vcas}
N 2980 0 2940 0 {lab=vcas}
N 2940 0 2940 -100 {lab=vcas}
N 2940 -100 3020 -100 {lab=vcas}
N 3020 -100 3100 -100 {lab=vcas}
N 3020 0 3100 0 {lab=vss}
N 3020 30 3020 80 {lab=vset}
C {lab_pin.sym} 3300 -260 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -80 0 0 {name=l32 sig_type=std_logic lab=vset}
C {lab_pin.sym} 3300 80 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -260 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 -200 0 0 {name=l36 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3100 -100 0 1 {name=l37 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3100 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 80 0 1 {name=l39 sig_type=std_logic lab=vset}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP2A
l=0.5u
w=31.8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 1 {name=MP2B
l=0.5u
w=24.16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 700 0 0 {name=MC2
l=0.13u
w=10.78u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 860 0 0 {name=MR2
l=0.13u
w=1.98u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 700 0 0 {name=CB2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
N 20 470 20 440 {lab=vdd}
N 20 500 100 500 {lab=vdd}
N -20 500 -60 500 {lab=pgate}
N 380 470 380 440 {lab=vdd}
N 380 500 300 500 {lab=vdd}
N 420 500 460 500 {lab=pb}
N 20 530 20 580 {lab=vb2}
N 20 580 150 580 {lab=vb2}
N 150 580 380 580 {lab=vb2}
N 380 530 380 580 {lab=vb2}
N 150 580 150 620 {lab=vb2}
N 150 620 150 670 {lab=vb2}
N 150 620 640 620 {lab=vb2}
N 640 620 640 670 {lab=vb2}
N 640 620 720 620 {lab=vb2}
N 110 700 70 700 {lab=vcas}
N 150 700 230 700 {lab=vss}
N 150 730 150 780 {lab=s2}
N 150 780 150 830 {lab=s2}
N 150 780 210 780 {lab=s2}
N 110 860 70 860 {lab=vb2}
N 150 860 230 860 {lab=vss}
N 150 890 150 930 {lab=vss}
N 640 730 640 780 {lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 500 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 500 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 440 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 500 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 500 0 1 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 620 0 1 {name=l46 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 70 700 0 0 {name=l47 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 230 700 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 780 0 1 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 70 860 0 0 {name=l50 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 230 860 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 930 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MP3A
l=0.5u
w=10.26u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 1 {name=MP3B
l=0.5u
w=7.76u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 700 0 0 {name=MC3
l=0.13u
w=3.45u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 860 0 0 {name=MR3
l=0.13u
w=0.77u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1940 700 0 0 {name=CB3
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
N 1320 470 1320 440 {lab=vdd}
N 1320 500 1400 500 {lab=vdd}
N 1280 500 1240 500 {lab=pgate}
N 1680 470 1680 440 {lab=vdd}
N 1680 500 1600 500 {lab=vdd}
N 1720 500 1760 500 {lab=pb}
N 1320 530 1320 580 {lab=vb3}
N 1320 580 1450 580 {lab=vb3}
N 1450 580 1680 580 {lab=vb3}
N 1680 530 1680 580 {lab=vb3}
N 1450 580 1450 620 {lab=vb3}
N 1450 620 1450 670 {lab=vb3}
N 1450 620 1940 620 {lab=vb3}
N 1940 620 1940 670 {lab=vb3}
N 1940 620 2020 620 {lab=vb3}
N 1410 700 1370 700 {lab=vcas}
N 1450 700 1530 700 {lab=vss}
N 1450 730 1450 780 {lab=s3}
N 1450 780 1450 830 {lab=s3}
N 1450 780 1510 780 {lab=s3}
N 1410 860 1370 860 {lab=vb3}
N 1450 860 1530 860 {lab=vss}
N 1450 890 1450 930 {lab=vss}
N 1940 730 1940 780 {lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l56 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1680 440 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 500 0 1 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 620 0 1 {name=l60 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1370 700 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1530 700 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 780 0 1 {name=l63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1370 860 0 0 {name=l64 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1530 860 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 930 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 780 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2620 1000 0 0 {name=RSENSE
w=0.5u
l=200u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2480 1000 0 0 {name=CF
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 500 0 0 {name=MPT
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 700 0 0 {name=MA1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 700 0 1 {name=MA2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 900 0 1 {name=MLA
l=2u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 900 0 0 {name=MLB
l=2u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3440 720 2 0 {name=CBP
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
N 2620 970 2620 940 {lab=rfout}
N 2620 1030 2620 1070 {lab=sense}
N 2480 970 2480 940 {lab=sense}
N 2480 1030 2480 1080 {lab=vss}
N 3000 470 3000 440 {lab=vdd}
N 3000 500 3080 500 {lab=vdd}
N 2960 500 2920 500 {lab=pgate}
N 3000 530 3000 580 {lab=tail}
N 3000 580 3000 620 {lab=tail}
N 3000 580 3060 580 {lab=tail}
N 2840 620 3000 620 {lab=tail}
N 3000 620 3160 620 {lab=tail}
N 2840 620 2840 670 {lab=tail}
N 3160 620 3160 670 {lab=tail}
N 2800 700 2740 700 {lab=sense}
N 2840 700 2920 700 {lab=vdd}
N 3160 700 3080 700 {lab=vdd}
N 3200 700 3260 700 {lab=vset}
N 2840 730 2840 800 {lab=da}
N 2840 800 2840 870 {lab=da}
N 2840 800 3000 800 {lab=da}
N 3000 800 3000 900 {lab=da}
N 2840 800 2780 800 {lab=da}
N 2880 900 3000 900 {lab=da}
N 3000 900 3120 900 {lab=da}
N 2840 900 2760 900 {lab=vss}
N 2840 930 2840 970 {lab=vss}
N 3160 900 3240 900 {lab=vss}
N 3160 930 3160 970 {lab=vss}
N 3160 730 3160 800 {lab=vbp}
N 3160 800 3160 870 {lab=vbp}
N 3160 800 3440 800 {lab=vbp}
N 3440 800 3440 750 {lab=vbp}
N 3440 800 3520 800 {lab=vbp}
N 3440 690 3440 660 {lab=vdd}
C {lab_pin.sym} 2620 940 0 1 {name=l68 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 2620 1070 0 1 {name=l69 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2480 940 0 0 {name=l70 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2480 1080 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 500 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 500 0 0 {name=l74 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3060 580 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2740 700 0 0 {name=l76 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2920 700 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 700 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 700 0 1 {name=l79 sig_type=std_logic lab=vset}
C {lab_pin.sym} 2780 800 0 0 {name=l80 sig_type=std_logic lab=da}
C {lab_pin.sym} 2760 900 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 970 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 900 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 970 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3440 660 0 1 {name=l86 sig_type=std_logic lab=vdd}
