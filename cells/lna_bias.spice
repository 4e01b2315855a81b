* lna_bias: replicas of M1, M2N and M3, a gm-holding reference for M2N and M3, and the rfout loop
.subckt lna_bias iref rfout vg1 vb2 vb3 vbp vdd vss

* iref mirror, 100 uA in, 25 uA into the PMOS diode
xmn0 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=4
xmn1 pgate iref vss vss sg13_lv_nmos w=2u l=2u ng=1
xmp0 pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* M1 replica, 1/16 of M1 with 16 times R_B (same squares, 1/16 of the width), 57 uA
xmp1 vg1 pgate vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=4
xmr1 vg1 vg1 sr1 vss sg13_lv_nmos w=2.75u l=0.13u ng=1
xrb1 sr1 vss vss rppd w=0.625u l=10u b=0
xcg1 vg1 vss cap_cmim w=20u l=20u

* beta multiplier near weak inversion, about 33 uA that rises with temperature.
* The trickle from the iref mirror starts it and keeps it off the zero-current state.
xmba na na vss vss sg13_lv_nmos w=40u l=1u ng=8
xmbb pb na nr vss sg13_lv_nmos w=160u l=1u ng=32
xrbeta nr vss vss rppd w=0.5u l=3.6u b=0
xmbpa pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmbpb na pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmpk na pgate vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* set point, 0.4 vdd
xrs1 vdd vset vss rppd w=0.5u l=36.2u b=0
xrs2 vset vss vss rppd w=0.5u l=24u b=0

* cascode gate, one V_GS above the set point, so that the replicas sit at V_DS = vset
xmpc vcas pgate vdd vdd sg13_lv_pmos w=1.3u l=0.5u ng=1
xmcd vcas vcas vset vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* M2N replica, 1/38 of M2N, 183 uA at typical. Half comes from iref and half from the beta
* multiplier, which holds gm2n within a few per cent from -40 to 85 C.
xmp2a vb2 pgate vdd vdd sg13_lv_pmos w=29.5u l=0.5u ng=4
xmp2b vb2 pb vdd vdd sg13_lv_pmos w=22.4u l=0.5u ng=4
xmc2 vb2 vcas s2 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmr2 s2 vb2 vss vss sg13_lv_nmos w=2.375u l=0.13u ng=1
xcb2 vb2 vss cap_cmim w=25u l=25u

* M3 replica, 1/20 of M3, 82 uA, split the same way
xmp3a vb3 pgate vdd vdd sg13_lv_pmos w=11.9u l=0.5u ng=2
xmp3b vb3 pb vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2
xmc3 vb3 vcas s3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmr3 s3 vb3 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1
xcb3 vb3 vss cap_cmim w=25u l=25u

* rfout loop: the sense filter keeps the band off the amplifier
xrsense rfout sense vss rppd w=0.5u l=200u b=0
xcf sense vss cap_cmim w=5u l=5u

* PMOS pair, sense against vset; vbp rises with rfout, which throttles M2P
xmpt tail pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xma1 da sense tail vdd sg13_lv_pmos w=4u l=1u ng=1
xma2 vbp vset tail vdd sg13_lv_pmos w=4u l=1u ng=1
xmla da da vss vss sg13_lv_nmos w=2u l=2u ng=1
xmlb vbp da vss vss sg13_lv_nmos w=2u l=2u ng=1

* dominant pole of the loop, to vdd so that M2P's gate follows supply ripple
xcbp vbp vdd cap_cmim w=80u l=80u
.ends
