LNA noise split by device, schematic only
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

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
