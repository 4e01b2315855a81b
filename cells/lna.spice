* lna: noise-cancelling LNA core with its bias
.subckt lna rfin rfout iref vdd vss
xcore rfin rfout vg1 vb2 vb3 vb4 vbb vdd vss lna_core
xbias iref vg1 vb2 vb3 vb4 vdd vss vbb lna_bias
.ends
