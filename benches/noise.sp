LNA noise figure and noise split by device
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

  * The mixer's share at 5.5 GHz and what the core and bias leave. The extracted core keeps no
  * device names, so the split by device is in the schematic-only split bench.
  let scale = excess[10]/onoise_spectrum[10]^2
  let share_mixer = scale*onoise_rmixer[10]^2
  let share_core_and_bias = excess[10] - share_mixer
  print share_core_and_bias share_mixer

end
.endc
.end
