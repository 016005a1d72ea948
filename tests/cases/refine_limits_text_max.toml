# A switching row whose max is not a number
kind = "analog"
kit = "sky130"

[[spec]]
name = "unit_gap"
figure = "switching_unit.gap"
cell = "scpa_unit"
min = 30
max = "120 ps"
unit = "ps"

[[spec]]
name = "unit_energy_vdd2"
figure = "switching_unit.energy_vdd2"
cell = "scpa_unit"
max = 2.2
unit = "pJ"
