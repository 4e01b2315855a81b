LNA small-signal gain and input match
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice
.include ../build/xschem/probes.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

  * headroom and current of the RF devices, from the finger copies and their finger counts
  let margin_m1 = v(xdut.xcore.y) - v(rfin) - @n.xp1.nsg13_lv_nmos[vdss]
  let margin_m2n = v(rfout) - @n.xp2n.nsg13_lv_nmos[vdss]
  let margin_m2p = v(vdd) - v(rfout) - abs(@n.xp2p.nsg13_lv_pmos[vdss])
  let margin_m3 = v(rfout) - @n.xp3.nsg13_lv_nmos[vdss]
  print margin_m1 margin_m2n margin_m2p margin_m3

  * the rfout loop's range, as the mc bench prints it for each sample
  let margin_ota = v(xdut.vbp) - @n.xdut.xbias.xmlb.nsg13_lv_nmos[vdss]
  let rfout_error_mv = 1e3*(v(rfout) - v(xdut.xbias.vset))
  print margin_ota rfout_error_mv

  let supply_ma = -1e3*i(vdd)
  let i_m1_ma = 1e3*v(fingers_m1)*@n.xp1.nsg13_lv_nmos[ids]
  let i_m2n_ma = 1e3*v(fingers_m2n)*@n.xp2n.nsg13_lv_nmos[ids]
  let i_m2p_ma = 1e3*v(fingers_m2p)*abs(@n.xp2p.nsg13_lv_pmos[ids])
  let i_m3_ma = 1e3*v(fingers_m3)*@n.xp3.nsg13_lv_nmos[ids]
  print supply_ma i_m1_ma i_m2n_ma i_m2p_ma i_m3_ma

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
  let gain_5g5_db = gain[10]
  let gain_6g_db = gain[20]
  let cin_6g_ff = 1e15*imag(1/zin[20])/(2*pi*real(frequency[20]))
  let phase_y_5g5_deg = 180/pi*ph(v(xdut.xcore.y)[10]/v(rfin)[10])
  let phase_y_6g_deg = 180/pi*ph(v(xdut.xcore.y)[20]/v(rfin)[20])
  print gain_5g_db gain_5g5_db gain_6g_db cin_6g_ff phase_y_5g5_deg phase_y_6g_deg

  * wide sweep
  ac dec 10 1e8 3e10
  let gain_wide_db = db(v(rfout)/v(rfin))
  let zin_wide = v(rfin)/(-i(vsource))
  let s11_wide_db = db((zin_wide - 50)/(zin_wide + 50))
  let rin = real(zin_wide)
  meas ac rin_1g_ohm find rin at=1e9
  print gain_wide_db s11_wide_db

end
.endc
.end
