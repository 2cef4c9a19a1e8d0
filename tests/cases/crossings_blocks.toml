# crossing case configuration
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "detector"
deck = "benches/detector.sp"
