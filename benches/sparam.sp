LNA stability from S-parameters
.include ../cells/lna.spice
.include bias_check.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut rfin rfout iref vdd 0 lna

* 50-ohm ports, each behind its own DC block
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 20p
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 rfout port2 20p

.control
if $bias_ok eq 1

  sp dec 20 1e8 3e10
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
  let k_min = vecmin(k)
  let delta_max = vecmax(mag(delta))
  meas sp k_5g5 find k at=5.5e9
  print k_min delta_max

  * frequency of the least K
  let index = 0
  let f_k_min = 0
  while index lt length(k)
    if k[index] eq k_min
      let f_k_min = real(frequency[index])
    end
    let index = index + 1
  end
  print f_k_min

end
.endc
.end
