kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
