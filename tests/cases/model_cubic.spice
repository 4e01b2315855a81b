* cubic amplifier with a known a1, a3 and NF for the model bench
* 50-ohm source into a 50-ohm shunt: h_in = 0.5, F = 1 + 300.15/290 at 27 C
* rfout = -3 v + 62 v^3, written as products because ngspice takes x^3 as |x|^3
rsource emf rfin 50 noisy=0
rshunt rfin 0 50
brfout rfout 0 v=-3*v(rfin)+62*v(rfin)*v(rfin)*v(rfin)
rload rfout 0 1k
