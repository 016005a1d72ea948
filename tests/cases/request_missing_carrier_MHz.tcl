# Unit request without carrier_MHz
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
