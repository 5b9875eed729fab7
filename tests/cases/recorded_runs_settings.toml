name = "settings"

[[corner]]
name = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
vdd = 1.08
temp = -20
