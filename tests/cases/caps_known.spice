* extracted netlist in the form signoff writes, with known wiring capacitance
.subckt lna_core rfin rfout vdd vss
X0 rfout g2 vss vss sg13_lv_nmos w=2.5u l=0.13u
C0 rfout vss 6.5e-15
C1 vdd rfout 4.0e-15
C2 rfout g2 1.5e-15
C3 rfin 0 1e-14
C4 g2 vss 2e-15
.ends
