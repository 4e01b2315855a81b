LNA operating point, coupler and noise split by device, schematic only
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

  * RF devices and their copies in lna_bias (M1 1/16, M2 1/76, M3 1/11, MB 1/24)
  let i_m1_ma = 1e3*@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]
  let i_m2_ma = 1e3*@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]
  let i_m3_ma = 1e3*@n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]
  let i_m4_ma = 1e3*@n.xdut.xcore.xcombiner.xm4.nsg13_lv_nmos[ids]
  let i_mb_ma = 1e3*@n.xdut.xcore.xcombiner.xmb.nsg13_lv_pmos[ids]
  print i_m1_ma i_m2_ma i_m3_ma i_m4_ma i_mb_ma
  let copy_m1 = @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
  let copy_m2 = @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr2.nsg13_lv_nmos[ids]
  let copy_m3 = @n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr3.nsg13_lv_nmos[ids]
  let copy_mb = @n.xdut.xcore.xcombiner.xmb.nsg13_lv_pmos[ids]/@n.xdut.xbias.xmbr.nsg13_lv_pmos[ids]
  print copy_m1 copy_m2 copy_m3 copy_mb

  * M2 as the input sees it: PSP splits gate charge into intrinsic and overlap parts
  let m2_gm_ms = 1e3*@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[gm]
  let m2_gm_id = @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[gm]/@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[ids]
  let m2_cgg_ff = 1e15*(@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgdol])
  let m2_cgd_ff = 1e15*(@n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[cgdol])
  print m2_gm_ms m2_gm_id m2_cgg_ff m2_cgd_ff

  * coupler ratio at M2's gate
  ac lin 3 5.4e9 5.6e9
  let coupler_5g5 = mag(v(xdut.xcore.xcancel.g2)[1]/v(rfin)[1])
  print coupler_5g5

  * one summary a point gives the per-device spectra
  noise v(rfout) vsource lin 21 5e9 6e9 1
  setplot noise1

  * inoise is referred to the source EMF, and the source resistor is noiseless
  let source_noise = 4*1.380649e-23*290*50
  let excess = inoise_spectrum^2/source_noise
  let nf = 10*log10(1 + excess)
  let nf_max_db = vecmax(nf)
  let nf_5g_db = nf[0]
  let nf_5g5_db = nf[10]
  let nf_6g_db = nf[20]
  print nf_max_db nf_5g_db nf_5g5_db nf_6g_db

  * noise factor split at 5.5 GHz
  let scale = excess[10]/onoise_spectrum[10]^2
  let share_m1 = scale*onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[10]^2
  let share_m2 = scale*onoise_n.xdut.xcore.xcancel.xm2.nsg13_lv_nmos[10]^2
  let share_m3 = scale*onoise_n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[10]^2
  let share_m4 = scale*onoise_n.xdut.xcore.xcombiner.xm4.nsg13_lv_nmos[10]^2
  let share_rb = scale*onoise_n.xdut.xcore.xcg.xrb.nr1[10]^2
  let share_rd = scale*onoise_n.xdut.xcore.xcg.xrd.nr1[10]^2
  let share_rl = scale*onoise_n.xdut.xcore.xcombiner.xrl.nr1[10]^2
  let share_bleed = scale*(onoise_n.xdut.xcore.xcombiner.xmb.nsg13_lv_pmos[10]^2 + onoise_n.xdut.xcore.xcombiner.xrbd.nr1[10]^2)
  let share_gate_resistors = scale*(onoise_n.xdut.xcore.xcg.xrg1.nr1[10]^2 + onoise_n.xdut.xcore.xcancel.xrg2.nr1[10]^2 + onoise_n.xdut.xcore.xcombiner.xrg3.nr1[10]^2 + onoise_n.xdut.xcore.xcombiner.xrg4.nr1[10]^2 + onoise_n.xdut.xcore.xcombiner.xrgb.nr1[10]^2)
  let share_capacitors = scale*(onoise_r.xdut.xcore.xcg.xcg1.r1[10]^2 + onoise_r.xdut.xcore.xcancel.xcc2.r1[10]^2 + onoise_r.xdut.xcore.xcombiner.xcc3.r1[10]^2 + onoise_r.xdut.xcore.xcombiner.xcg4.r1[10]^2 + onoise_r.xdut.xcore.xcombiner.xcgb.r1[10]^2)
  let share_mixer = scale*onoise_rmixer[10]^2
  let share_core = share_m1 + share_m2 + share_m3 + share_m4 + share_rb + share_rd + share_rl + share_bleed + share_gate_resistors + share_capacitors

  * the bias block is whatever the core and the mixer leave, so it needs no device names
  let share_bias = excess[10] - share_core - share_mixer
  print share_m1 share_m2 share_m3 share_m4 share_rb share_rd share_rl share_bleed
  print share_gate_resistors share_capacitors share_bias share_mixer

end
.endc
.end
