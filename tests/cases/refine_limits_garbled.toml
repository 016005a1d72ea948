# A switching row whose max line lost its equals sign
kind = "analog"
kit = "sky130"

[[spec]]
name = "unit_rise_vdd"
figure = "switching_unit.rise_vdd"
cell = "scpa_unit"
max 200
unit = "ps"

[[spec]]
name = "unit_energy_vdd2"
figure = "switching_unit.energy_vdd2"
cell = "scpa_unit"
max = 2.2
unit = "pJ"
