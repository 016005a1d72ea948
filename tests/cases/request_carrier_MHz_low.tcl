# Unit request with carrier_MHz just below its range
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 99.99
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
