# Unit request with both supplies at 1.65 V
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        1.65
corners     {tt ss ff}
