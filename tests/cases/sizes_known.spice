* lna_core at sizes of its own, with the leaves in one file
.subckt lna_cg x y vg1 vdd vss
XM1 y g1 x vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XRD vdd y vss rppd w=5u l=4.5u m=1 b=0
XRB x vss vss rppd w=10u l=9u m=1 b=0
XRG1 vg1 g1 vss rppd w=0.5u l=10u m=1 b=0
XCG1 g1 vss cap_cmim w=45u l=45u m=1
.ends
.subckt lna_cancel x rfout vb2 vbp vdd vss
XM2P rfout g2pi vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40 m=1
XRS2P g2p g2pi vss rsil w=2u l=5u m=1 b=0
XCC2P x g2p cap_cmim w=30u l=30u m=1
XRG2P vbp g2p vss rppd w=0.5u l=10u m=1 b=0
XM2N rfout g2n vss vss sg13_lv_nmos w=80u l=0.13u ng=32 m=1
XCC2N x g2n cap_cmim w=40u l=40u m=1
XRG2N g2n vb2 vss rppd w=0.5u l=10u m=1 b=0
.ends
.subckt lna_combiner y rfout vb3 vdd vss
XRL vdd rfout vss rppd w=10u l=12u m=1 b=0
XM3 rfout g3 vss vss sg13_lv_nmos w=24.2u
+ l=0.13u ng=11 m=1
XCC3 y g3 cap_cmim w=20u l=20u m=1
XRG3 g3 vb3 vss rppd w=0.5u l=10u m=1 b=0
.ends
.subckt lna_core rfin rfout vg1 vb2 vb3 vbp vdd vss
xcg rfin y vg1 vdd vss lna_cg
xcancel rfin rfout vb2 vbp vdd vss lna_cancel
xcombiner y rfout vb3 vdd vss lna_combiner
xcdec1 vdd vss cap_cmim w=40u l=40u
xcdec2 vdd vss cap_cmim w=40u l=40u
xcdec3 vdd vss cap_cmim w=40u l=40u
xcdec4 vdd vss cap_cmim w=40u l=40u
.ends
