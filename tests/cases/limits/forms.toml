# ------------------------------------------------------------------
# forms.toml   limits in TOML forms beyond one-line values
# ------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
params  = {nfet_shift = 0.020, label = "typical"}

[[corner]]
name              = "ss"
process           = "ss"
vdd               = 1.62
temp              = 125
res               = "high"
cap               = "high"
params.nfet_shift = -0.020
params.label      = "slow"

[[spec]]
name    = "settled"
figure  = "ring.settled_pct"
min     = 80
corners = [
    "tt",
    "ss",
]
