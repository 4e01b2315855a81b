LNA gain and power from power-up, and the rfout loop from the other rail
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

* powered = 0, first run: supply and reference ramp up, so every node starts at 0 V
* powered = 1, second run: both are up from the start, and the sense filter starts at vdd
.param powered=0
vdd vdd 0 dc {vdd} pwl(0 {powered*vdd} 100n {vdd})
iref vdd iref dc 100u pwl(0 {powered*100u} 100n 100u)
xdut rfin rfout iref vdd 0 lna
.ic v(xdut.xbias.sense)={powered*vdd}

* -40 dBm available at 5.5 GHz, switched on at 8 us
vsource emf 0 dc 0 sin(0 6.32m 5.5g 8u)

* Steps of 3 ps (1/60 of a period) keep the damping of gear within 0.03 dB of the ac gain,
* where 6 ps lost 0.09 dB. The start-up runs with steps of up to 2 ns, and the pacing takes
* them down to about 3 ps from the tone's start.
.param pace_start=8u
.include pace.spice

.control
if $bias_ok eq 1
  set rfin_op = "$&bias_rfin"
  set y_op = "$&bias_y"
  set rfout_op = "$&bias_rfout"
  set vbp_op = "$&bias_vbp"
  save v(vdd) i(vdd) v(rfin) v(rfout) v(xdut.xcore.y) v(xdut.vbp) v(xdut.xbias.sense)

  * The rfout loop slews vbp across xcbp and brings rfout within 1 mV of the operating
  * point about 4 us after power-up at slow and 1.5 us at fast, from either rail, so the
  * tone waits until 8 us.
  tran 1p 8025n 7955n 2n
  let window_points = mean(time ge 8005n)*length(time)
  let window_step_ps = 2e4/(window_points - 1)
  print window_step_ps
  set window_step_ps = "$&window_step_ps"
  linearize
  let window_step_ps = $window_step_ps

  * power, settled and before the tone
  meas tran supply_current avg i(vdd) from=7960n to=8000n
  meas tran supply_voltage avg v(vdd) from=7960n to=8000n
  let power_mw = -1e3*supply_current*supply_voltage

  * bias at the start of the gain window, averaged over 11 periods
  meas tran rfin_window avg v(rfin) from=8005n to=8007n
  meas tran y_window avg v(xdut.xcore.y) from=8005n to=8007n
  meas tran rfout_window avg v(rfout) from=8005n to=8007n
  meas tran vbp_window avg v(xdut.vbp) from=8005n to=8007n
  let rfin_op = $rfin_op
  let y_op = $y_op
  let rfout_op = $rfout_op
  let vbp_op = $vbp_op
  print rfin_op rfin_window y_op y_window rfout_op rfout_window vbp_op vbp_window
  let drift = max(abs(rfin_window - rfin_op), abs(y_window - y_op))
  let drift = max(drift, max(abs(rfout_window - rfout_op), abs(vbp_window - vbp_op)))

  * 5.5 GHz component over 110 periods
  let phase = 2*pi*5.5e9*time
  let rfin_sin = v(rfin)*sin(phase)
  let rfin_cos = v(rfin)*cos(phase)
  let rfout_sin = v(rfout)*sin(phase)
  let rfout_cos = v(rfout)*cos(phase)
  meas tran rfin_sin_sum integ rfin_sin from=8005n to=8025n
  meas tran rfin_cos_sum integ rfin_cos from=8005n to=8025n
  meas tran rfout_sin_sum integ rfout_sin from=8005n to=8025n
  meas tran rfout_cos_sum integ rfout_cos from=8005n to=8025n
  let gain_db = 10*log10((rfout_sin_sum^2 + rfout_cos_sum^2)/(rfin_sin_sum^2 + rfin_cos_sum^2))

  if drift gt 0.02
    echo bias at the gain window is more than 20 mV off the operating point
  else
    if window_step_ps gt 3.5
      echo steps in the gain window average more than 3.5 ps
    else
      print gain_db power_mw
    end
  end

  * Second run, from the other rail: the supply is up and the sense filter capacitor xcf
  * starts at vdd, so the OTA first drives vbp high and the loop has to pull rfout back
  * up. It stops at 8 us, before either tone starts.
  alterparam powered=1
  reset
  tran 1n 8u 0 2n
  let sense_start = v(xdut.xbias.sense)[0]
  meas tran rfout_from_vdd avg v(rfout) from=7900n to=8000n
  let rfout_from_vdd_error = rfout_from_vdd - $rfout_op
  print sense_start rfout_from_vdd rfout_from_vdd_error
end
.endc
.end
