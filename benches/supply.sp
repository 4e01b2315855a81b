LNA supply rejection, vdd to rfout
.include ../cells/lna.spice
.include fixture.spice
.include bias_check.spice

vdd vdd 0 dc {vdd} ac 1
iref vdd iref 100u
vsource emf 0 dc 0
xdut rfin rfout iref vdd 0 lna

.control
if $bias_ok eq 1
  ac dec 100 100k 6g
  let supply_gain = db(v(rfout)/v(vdd))

  * 1.16 MHz is the rfout loop's unity-gain frequency (rfout_unity_mhz of the loop bench at
  * typical, extracted core). The loop's bandwidth runs from 0.68 to 1.96 MHz over the
  * corners, so the sweep starts at 100 kHz.
  meas ac supply_gain_1mhz_db find supply_gain at=1e6
  meas ac supply_gain_loop_db find supply_gain at=1.16e6
  meas ac supply_gain_1ghz_db find supply_gain at=1e9
  meas ac supply_gain_5g5_db find supply_gain at=5.5e9
  meas ac supply_gain_max_db max supply_gain
end
.endc
.end
