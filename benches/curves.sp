LNA gain, input match and noise figure from 1 to 10 GHz, written for the datasheet plots
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1
  set wr_singlescale
  set wr_vecnames

  * 50 MHz steps
  ac lin 181 1e9 10e9
  let gain_db = db(v(rfout)/v(rfin))
  let zin = v(rfin)/(-i(vsource))
  let s11_db = db((zin - 50)/(zin + 50))
  wrdata curves_ac.dat gain_db s11_db
  let gain_5g5_db = gain_db[90]
  let s11_5g5_db = s11_db[90]
  print gain_5g5_db s11_5g5_db

  noise v(rfout) vsource lin 181 1e9 10e9
  setplot noise1
  let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  wrdata curves_noise.dat nf_db
  let nf_5g5_db = nf_db[90]
  print nf_5g5_db

end
.endc
.end
