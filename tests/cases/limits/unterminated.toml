kit = "sky130

[[corner]]
name = "tt"
