[[corner]]
name = "tt"
temp = 26.85

[[corner]]
name = "ss_cold"
temp = -40
