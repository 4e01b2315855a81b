LNA small-signal gain with the extracted core and the bias block's schematic
.include ../cells/lna.spice
.include ../build/xschem/lna_bias.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

  * device probes are left out, because extraction renumbers the devices
  let supply_ma = -1e3*i(vdd)
  print supply_ma

  * band, 50 MHz steps
  ac lin 21 5e9 6e9
  let gain = db(v(rfout)/v(rfin))
  let zin = v(rfin)/(-i(vsource))
  let s11 = db((zin - 50)/(zin + 50))
  let gain_min_db = vecmin(gain)
  let flatness_db = vecmax(gain) - vecmin(gain)
  let s11_max_db = vecmax(s11)
  print gain_min_db flatness_db s11_max_db

  * spot figures
  let gain_5g_db = gain[0]
  let gain_6g_db = gain[20]
  let cin_6g_ff = 1e15*imag(1/zin[20])/(2*pi*real(frequency[20]))
  let phase_y_6g_deg = 180/pi*ph(v(xdut.xcore.y)[20]/v(rfin)[20])
  print gain_5g_db gain_6g_db cin_6g_ff phase_y_6g_deg

end
.endc
.end
