# A switching row with neither min nor max
kind = "analog"
kit = "sky130"

[[spec]]
name = "unit_skew_rise"
figure = "switching_unit.skew_rise"
cell = "scpa_unit"
unit = "ps"

[[spec]]
name = "unit_energy_vdd2"
figure = "switching_unit.energy_vdd2"
cell = "scpa_unit"
max = 2.2
unit = "pJ"
