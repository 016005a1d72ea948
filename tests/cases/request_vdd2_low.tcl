# Unit request with vdd2 just below its range
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        2.49
corners     {tt ss ff}
