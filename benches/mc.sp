LNA match and noise on one mismatch sample
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice
.include ../build/xschem/probes.spice

* signoff loads the kit's mismatch sections for a deck that sets this
.param mc_mm_switch=1

* hand-run defaults; signoff appends the row's own values, and the last .param wins
.param nf_limit_db=5.3 s11_limit_db=-7

vdd vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
xdut rfin rfout iref vdd 0 lna

* the limits reach the control block as node voltages
vnflimit nflimit 0 {nf_limit_db}
vs11limit s11limit 0 {s11_limit_db}

.control
if $bias_ok eq 1
  let nf_limit = v(nflimit)
  let s11_limit = v(s11limit)
  set nf_limit_db = "$&nf_limit"
  set s11_limit_db = "$&s11_limit"

  * M2P absorbs the spread of the replicas, so its gate drive and headroom are printed. The
  * finger copy draws its own mismatch, a few mV of V_DSAT.
  let margin_m2p = v(vdd) - v(rfout) - abs(@n.xp2p.nsg13_lv_pmos[vdss])
  print bias_vbp margin_m2p

  * the rfout loop's range: the OTA's NMOS output device pulls vbp down, so it leaves
  * saturation first, and rfout stays near the set point only while it regulates
  let margin_ota = v(xdut.vbp) - @n.xdut.xbias.xmlb.nsg13_lv_nmos[vdss]
  let rfout_error_mv = 1e3*(v(rfout) - v(xdut.xbias.vset))
  print margin_ota rfout_error_mv

  ac lin 21 5e9 6e9
  let zin = v(rfin)/(-i(vsource))
  let s11_max_db = vecmax(db((zin - 50)/(zin + 50)))
  set s11_result = "$&s11_max_db"

  noise v(rfout) vsource lin 21 5e9 6e9
  setplot noise1
  let nf_max_db = vecmax(10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50)))

  let pass = 0
  if nf_max_db le $nf_limit_db and $s11_result le $s11_limit_db
    let pass = 1
  end
  let s11_max_db = $s11_result
  print pass nf_max_db s11_max_db
end
.endc
.end
