* lna_core: the three RF leaves of the noise-cancelling LNA
.subckt lna_core rfin rfout vg1 vb2 vb3 vb4 vdd vss
xcg rfin y vg1 vdd vss lna_cg
xcancel rfin s vb2 vss lna_cancel
xcombiner y s rfout vb3 vb4 vdd vss lna_combiner

* estimated wire loads until the core is drawn
* X runs past R_B and the 60 um coupler plate to M2
xwire_x rfin vss cparasitic c=20e-15
xwire_y y vss cparasitic c=10e-15
xwire_s s vss cparasitic c=15e-15
xwire_out rfout vss cparasitic c=15e-15
.ends
