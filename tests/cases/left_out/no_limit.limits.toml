kind = "models"
kit = "sky130hd"

[limits]
arc_error_pct = 5

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
