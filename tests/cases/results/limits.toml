kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.62
temp    = -20

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.98
temp    = 85
