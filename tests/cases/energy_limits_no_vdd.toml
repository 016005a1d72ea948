# Limits with a corner that lacks its supply
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {vdd2 = 3.3}
