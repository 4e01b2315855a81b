* cubic amplifier with a broken source line
rsource emf rfin 50 noisy=0
rshunt rfin 0 50
brfout rfout 0 v=-3*v(rfin)+62*v(rfin
rload rfout 0 1k
