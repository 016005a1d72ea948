# Unit cell request with a corner that the specification has no table for
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt sf}
