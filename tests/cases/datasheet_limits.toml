# Test limits for tools/datasheet.py
kind = "models"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 12
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "nf_typical"
figure = "noise.nf_max_db"
max = 4.0
unit = "dB"
corners = ["typical"]
reason = "test"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 5.0
unit = "dB"

[[spec]]
name = "mismatch_yield"
figure = "mc.pass"
min = 0.95
corners = ["slow"]
samples = 40
statistic = "mean"
reason = "test"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_max_db"
max = 3.5
unit = "dB"
stretch = true
corners = ["typical"]
reason = "test"
