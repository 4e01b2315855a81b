* lna_core: the three RF leaves of the noise-cancelling LNA
.subckt lna_core rfin rfout vg1 vb2 vb3 vb4 vbb vdd vss
xcg rfin y vg1 vdd vss lna_cg
xcancel rfin s vb2 vss lna_cancel
xcombiner y s rfout vb3 vb4 vdd vss vbb lna_combiner
.ends
