kit = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
vdd     = 1.9
temp    = 27
