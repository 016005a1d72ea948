# Unit request without wiring_fF
cell        scpa_unit
kit         sky130A
load_fF     100
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
