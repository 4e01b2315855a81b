LNA operating point, couplers and noise split by device, schematic only
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1

  * RF devices and their copies in lna_bias
  let i_m1_ma = 1e3*@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]
  let i_m2n_ma = 1e3*@n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[ids]
  let i_m2p_ma = 1e3*@n.xdut.xcore.xcancel.xm2p.nsg13_lv_pmos[ids]
  let i_m3_ma = 1e3*@n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]
  let i_rl_ma = i_m2n_ma + i_m3_ma - i_m2p_ma
  print i_m1_ma i_m2n_ma i_m2p_ma i_m3_ma i_rl_ma
  let copy_m1 = @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
  let copy_m2n = @n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr2.nsg13_lv_nmos[ids]
  let copy_m3 = @n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[ids]/@n.xdut.xbias.xmr3.nsg13_lv_nmos[ids]
  print copy_m1 copy_m2n copy_m3

  * transconductances; PSP splits gate charge into intrinsic and overlap parts
  let gm_m1_ms = 1e3*@n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[gm]
  let gm_m2n_ms = 1e3*@n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[gm]
  let gm_m2p_ms = 1e3*@n.xdut.xcore.xcancel.xm2p.nsg13_lv_pmos[gm]
  let gm_m3_ms = 1e3*@n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[gm]
  let cgd_m2n_ff = 1e15*(@n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[cgdol])
  let cgd_m2p_ff = 1e15*(@n.xdut.xcore.xcancel.xm2p.nsg13_lv_pmos[cgd] + @n.xdut.xcore.xcancel.xm2p.nsg13_lv_pmos[cgdol])
  print gm_m1_ms gm_m2n_ms gm_m2p_ms gm_m3_ms cgd_m2n_ff cgd_m2p_ff

  * coupler ratios at the gates of M2N, M2P and M3
  ac lin 3 5.4e9 5.6e9
  let coupler_m2n_5g5 = mag(v(xdut.xcore.xcancel.g2n)[1]/v(rfin)[1])
  let coupler_m2p_5g5 = mag(v(xdut.xcore.xcancel.g2p)[1]/v(rfin)[1])
  let coupler_m3_5g5 = mag(v(xdut.xcore.xcombiner.g3)[1]/v(xdut.xcore.y)[1])
  print coupler_m2n_5g5 coupler_m2p_5g5 coupler_m3_5g5

  * one summary a point gives the per-device spectra
  noise v(rfout) vsource lin 21 5e9 6e9 1
  setplot previous

  * inoise is referred to the source EMF, and the source resistor is noiseless
  let source_noise = 4*1.380649e-23*290*50
  let excess = inoise_spectrum^2/source_noise
  let nf = 10*log10(1 + excess)
  let nf_max_db = vecmax(nf)
  let nf_5g_db = nf[0]
  let nf_5g5_db = nf[10]
  let nf_6g_db = nf[20]
  let f_minus_1 = excess[10]
  print nf_max_db nf_5g_db nf_5g5_db nf_6g_db f_minus_1

  * noise factor split at 5.5 GHz
  let scale = excess[10]/onoise_spectrum[10]^2
  let share_m1 = scale*onoise_n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[10]^2
  let share_m2n = scale*onoise_n.xdut.xcore.xcancel.xm2n.nsg13_lv_nmos[10]^2
  let share_m2p = scale*onoise_n.xdut.xcore.xcancel.xm2p.nsg13_lv_pmos[10]^2
  let share_m3 = scale*onoise_n.xdut.xcore.xcombiner.xm3.nsg13_lv_nmos[10]^2
  let share_rb = scale*onoise_n.xdut.xcore.xcg.xrb.nr1[10]^2
  let share_rd = scale*onoise_n.xdut.xcore.xcg.xrd.nr1[10]^2
  let share_rl = scale*onoise_n.xdut.xcore.xcombiner.xrl.nr1[10]^2
  let share_rs2p = scale*onoise_n.xdut.xcore.xcancel.xrs2p.nr1[10]^2
  let share_gate_resistors = scale*(onoise_n.xdut.xcore.xcg.xrg1.nr1[10]^2 + onoise_n.xdut.xcore.xcancel.xrg2n.nr1[10]^2 + onoise_n.xdut.xcore.xcancel.xrg2p.nr1[10]^2 + onoise_n.xdut.xcore.xcombiner.xrg3.nr1[10]^2)
  let share_capacitors = scale*(onoise_r.xdut.xcore.xcg.xcg1.r1[10]^2 + onoise_r.xdut.xcore.xcancel.xcc2n.r1[10]^2 + onoise_r.xdut.xcore.xcancel.xcc2p.r1[10]^2 + onoise_r.xdut.xcore.xcombiner.xcc3.r1[10]^2)
  let share_mixer = scale*onoise_rmixer[10]^2
  let share_core = share_m1 + share_m2n + share_m2p + share_m3 + share_rb + share_rd + share_rl + share_rs2p + share_gate_resistors + share_capacitors

  * the bias block and the decoupling are whatever the core's named parts and the mixer leave
  let share_bias = excess[10] - share_core - share_mixer
  print share_m1 share_m2n share_m2p share_m3 share_rb share_rd share_rl share_rs2p
  print share_gate_resistors share_capacitors share_bias share_mixer

end
.endc
.end
