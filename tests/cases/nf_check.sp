Noise figure form on a 50-ohm shunt resistor
.temp 27

* noiseless 50-ohm source, so F = 1 + 300.15/290
vsource emf 0 dc 0 ac 1
rsource emf in 50 noisy=0
rshunt in 0 50

.control
noise v(in) vsource lin 3 1e9 3e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_db = nf[1]
print nf_db
.endc
.end
