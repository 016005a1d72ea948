# Unit request without load_fF
cell        scpa_unit
kit         sky130A
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
