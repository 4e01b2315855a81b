LNA input third-order intercept, two tones
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut rfin rfout iref vdd 0 lna

* -30 dBm available per tone at 5.4 and 5.5 GHz
vsource emf tone 0 dc 0 sin(0 20m 5.4g)
vtone tone 0 dc 0 sin(0 20m 5.5g)

.control
if $bias_ok eq 1

  * The tones start from the operating point. The DC blocks (about 5 ns) have
  * settled by 30 ns, and the window holds two periods of the 100 MHz spacing.
  save v(rfout)
  tran 0.5p 50n 25n 1p
  linearize

  * fundamental at 5.5 GHz, products at 2 x 5.5 - 5.4 = 5.6 GHz and 5.3 GHz
  let fundamental_phase = 2*pi*5.5e9*time
  let upper_phase = 2*pi*5.6e9*time
  let lower_phase = 2*pi*5.3e9*time
  let fundamental_sin = v(rfout)*sin(fundamental_phase)
  let fundamental_cos = v(rfout)*cos(fundamental_phase)
  let upper_sin = v(rfout)*sin(upper_phase)
  let upper_cos = v(rfout)*cos(upper_phase)
  let lower_sin = v(rfout)*sin(lower_phase)
  let lower_cos = v(rfout)*cos(lower_phase)
  meas tran fundamental_sin_sum integ fundamental_sin from=30n to=50n
  meas tran fundamental_cos_sum integ fundamental_cos from=30n to=50n
  meas tran upper_sin_sum integ upper_sin from=30n to=50n
  meas tran upper_cos_sum integ upper_cos from=30n to=50n
  meas tran lower_sin_sum integ lower_sin from=30n to=50n
  meas tran lower_cos_sum integ lower_cos from=30n to=50n

  let fundamental_power = fundamental_sin_sum^2 + fundamental_cos_sum^2
  let upper_power = upper_sin_sum^2 + upper_cos_sum^2
  let lower_power = lower_sin_sum^2 + lower_cos_sum^2
  let fundamental_out_mv = 1e3*sqrt(fundamental_power)/1e-8
  let im3_dbc = 10*log10(upper_power/fundamental_power)
  let iip3_dbm = -30 - im3_dbc/2
  let iip3_lower_dbm = -30 - 5*log10(lower_power/fundamental_power)
  print fundamental_out_mv im3_dbc iip3_dbm iip3_lower_dbm

end
.endc
.end
