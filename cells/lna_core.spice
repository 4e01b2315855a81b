* lna_core: the three RF leaves of the noise-cancelling LNA
.subckt lna_core rfin rfout vg1 vb2 vb3 vb4 vbb vdd vss
xcg rfin y vg1 vdd vss lna_cg
xcancel rfin s vb2 vss lna_cancel
xcombiner y s rfout vb3 vb4 vdd vss vbb lna_combiner

* estimated wire loads until the core is drawn
* They use the kit's cparasitic, the element that extraction writes, so they follow
* its corner factor. About 0.1 fF/um of Metal2 over substrate.
* X runs past R_B and the 60 um coupler plate to M2
xwire_x rfin vss cparasitic c=20e-15
* Y is short, M1 drain to R_d and the 25 um coupler of M3
xwire_y y vss cparasitic c=10e-15
* S joins M2, M3, M4 and the bleed
xwire_s s vss cparasitic c=15e-15
* rfout runs from M4 and R_L to the pin
xwire_out rfout vss cparasitic c=15e-15
.ends
