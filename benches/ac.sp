LNA small-signal gain and input match
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

  * operating point of the RF devices, taken from the op that bias_check ran
  let i_m1_ma = 1e3*@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]
  let i_m2_ma = 1e3*@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]
  let i_m3_ma = 1e3*@n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]
  let i_m4_ma = 1e3*@n.xdut.xcore.xcombiner.xm4.nsg13_lv_nmos[ids]
  let bias_rfout = v(rfout)
  let margin_m1 = v(xdut.xcore.y) - v(rfin) - @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
  let margin_m2 = v(xdut.xcore.s) - @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[vdss]
  let margin_m3 = v(xdut.xcore.s) - @n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[vdss]
  let margin_m4 = v(rfout) - v(xdut.xcore.s) - @n.xdut.xcore.xcombiner.xm4.nsg13_lv_nmos[vdss]
  print i_m1_ma i_m2_ma i_m3_ma i_m4_ma bias_rfout margin_m1 margin_m2 margin_m3 margin_m4

  * M2 as seen by the input: PSP splits gate charge into intrinsic and overlap parts
  let m2_gm_ms = 1e3*@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[gm]
  let m2_gm_id = @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[gm]/@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]
  let m2_cgg_ff = 1e15*(@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgdol])
  let m2_cgd_ff = 1e15*(@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgdol])
  let supply_ma = -1e3*i(vdd)
  print m2_gm_ms m2_gm_id m2_cgg_ff m2_cgd_ff supply_ma

  * each RF current against its replica in lna_bias (M1 1/20, M2 1/80, M3 1/11)
  let copy_m1 = @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
  let copy_m2 = @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr2.nsg13_lv_nmos[ids]
  let copy_m3 = @n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr3.nsg13_lv_nmos[ids]
  let margin_mp1 = v(vdd) - v(xdut.vg1) - @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
  print copy_m1 copy_m2 copy_m3 margin_mp1

  * the bleed against its replica, and its own headroom
  let bias_vbb = v(xdut.vbb)
  let copy_mb = @n.xdut.xcore.xcombiner.xmb.nsg13_lv_pmos[ids]/@n.xdut.xbias.xmbr.nsg13_lv_pmos[ids]
  let margin_mb = v(xdut.xcore.xcombiner.sb) - v(xdut.xcore.s) - abs(@n.xdut.xcore.xcombiner.xmb.nsg13_lv_pmos[vdss])
  let margin_mnb = v(xdut.xbias.dbb) - @n.xdut.xbias.xmnb.nsg13_lv_nmos[vdss]
  print bias_vbb copy_mb margin_mb margin_mnb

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
  let coupler_5g5 = mag(v(xdut.xcore.xcancel.g2)[10]/v(rfin)[10])
  let phase_y_5g5_deg = 180/pi*ph(v(xdut.xcore.y)[10]/v(rfin)[10])
  let phase_y_6g_deg = 180/pi*ph(v(xdut.xcore.y)[20]/v(rfin)[20])
  print gain_5g_db gain_5g5_db gain_6g_db cin_6g_ff coupler_5g5 phase_y_5g5_deg phase_y_6g_deg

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
