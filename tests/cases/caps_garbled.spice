* a capacitor whose value does not read
.subckt lna_core rfin rfout vss
C0 rfout vss six
.ends
