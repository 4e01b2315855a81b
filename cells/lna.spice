* lna: noise-cancelling LNA core with its bias
.subckt lna rfin rfout iref vdd vss
xcore rfin rfout vg1 vb2 vb3 vbp vdd vss lna_core
xbias iref rfout vg1 vb2 vb3 vbp vdd vss lna_bias
.ends
