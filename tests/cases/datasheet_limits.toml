kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.75
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "function"
figure = "power_up.vout_v"
min = 2.45
max = 2.55
unit = "V"
about = "VOUT after power-up, mid code"

[[spec]]
name = "noise"
figure = "noise.vout_uvrms"
max = 150
unit = "uV"
about = "output noise, 10 Hz to 100 kHz"

[[spec]]
name = "noise_low"
figure = "noise.vout_uvrms"
max = 20
unit = "uV"
about = "output noise, 10 Hz to 100 kHz (stretch)"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.max_err_mv"
max = 3
unit = "mV"
about = "model against the transistors"
