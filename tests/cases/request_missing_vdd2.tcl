# Unit request without vdd2
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
corners     {tt ss ff}
