* lna_core: the three RF leaves of the noise-cancelling LNA with the supply decoupling
.subckt lna_core rfin rfout vg1 vb2 vb3 vbp vdd vss
xcg rfin y vg1 vdd vss lna_cg
xcancel rfin rfout vb2 vbp vdd vss lna_cancel
xcombiner y rfout vb3 vdd vss lna_combiner

* supply decoupling, 30 pF in ten plates of 3 pF
* M2P turns supply ripple into output, so the core carries its own charge
xcdec1 vdd vss cap_cmim w=45u l=45u
xcdec2 vdd vss cap_cmim w=45u l=45u
xcdec3 vdd vss cap_cmim w=45u l=45u
xcdec4 vdd vss cap_cmim w=45u l=45u
xcdec5 vdd vss cap_cmim w=45u l=45u
xcdec6 vdd vss cap_cmim w=45u l=45u
xcdec7 vdd vss cap_cmim w=45u l=45u
xcdec8 vdd vss cap_cmim w=45u l=45u
xcdec9 vdd vss cap_cmim w=45u l=45u
xcdec10 vdd vss cap_cmim w=45u l=45u

.ends
