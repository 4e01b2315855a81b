LNA gain and power from power-up
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

* the dc values set the operating point, and the transient ramps from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iref vdd iref dc 100u pwl(0 0 100n 100u)
xdut rfin rfout iref vdd 0 lna

* -40 dBm available at 5.5 GHz, switched on at 500 ns
vsource emf 0 dc 0 sin(0 6.32m 5.5g 500n)

.control
if $bias_ok eq 1
  set rfin_op = "$&bias_rfin"
  set y_op = "$&bias_y"
  set s_op = "$&bias_s"

  * The slowest settling is vb4 slewing the 3 pF bypass of M4 (about 150 ns
  * after the ramp), then R_g2 C_c2 (about 28 ns), so the windows start 400 ns
  * after the ramp. Steps of 3 ps (1/60 of a period) keep the
  * damping of gear within 0.03 dB of the ac gain, where 6 ps lost 0.09 dB.
  save v(vdd) i(vdd) v(rfin) v(rfout) v(xdut.xcore.y) v(xdut.xcore.s)
  tran 1p 525n 455n 3p
  linearize

  * power, settled and before the tone
  meas tran supply_current avg i(vdd) from=460n to=500n
  meas tran supply_voltage avg v(vdd) from=460n to=500n
  let power_mw = -1e3*supply_current*supply_voltage

  * bias at the start of the gain window, averaged over 11 periods
  meas tran rfin_window avg v(rfin) from=505n to=507n
  meas tran y_window avg v(xdut.xcore.y) from=505n to=507n
  meas tran s_window avg v(xdut.xcore.s) from=505n to=507n
  let rfin_op = $rfin_op
  let y_op = $y_op
  let s_op = $s_op
  print rfin_op rfin_window y_op y_window s_op s_window
  let drift = max(abs(rfin_window - rfin_op), max(abs(y_window - y_op), abs(s_window - s_op)))

  * 5.5 GHz component over 110 periods
  let phase = 2*pi*5.5e9*time
  let rfin_sin = v(rfin)*sin(phase)
  let rfin_cos = v(rfin)*cos(phase)
  let rfout_sin = v(rfout)*sin(phase)
  let rfout_cos = v(rfout)*cos(phase)
  meas tran rfin_sin_sum integ rfin_sin from=505n to=525n
  meas tran rfin_cos_sum integ rfin_cos from=505n to=525n
  meas tran rfout_sin_sum integ rfout_sin from=505n to=525n
  meas tran rfout_cos_sum integ rfout_cos from=505n to=525n
  let gain_db = 10*log10((rfout_sin_sum^2 + rfout_cos_sum^2)/(rfin_sin_sum^2 + rfin_cos_sum^2))

  if drift gt 0.02
    echo bias at the gain window is more than 20 mV off the operating point
  else
    print gain_db power_mw
  end
end
.endc
.end
