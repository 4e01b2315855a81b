LNA input match and noise with added capacitance at rfin
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

* hand-run default; signoff appends the value from --at, and the last .param wins
.param cpad_ff=0

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

* pad and protection, lumped at the pin
cpad rfin 0 {cpad_ff*1e-15}

.control
if $bias_ok eq 1

  * band, 50 MHz steps. The gain from the pin does not see a shunt capacitor at the pin, so
  * only the match and the noise are printed.
  ac lin 21 5e9 6e9
  let zin = v(rfin)/(-i(vsource))
  let s11_max_db = vecmax(db((zin - 50)/(zin + 50)))
  print s11_max_db

  * inoise is referred to the source EMF, and the source resistor is noiseless
  noise v(rfout) vsource lin 21 5e9 6e9
  setplot noise1
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  let nf_max_db = vecmax(nf)
  print nf_max_db

end
.endc
.end
