# Unit request with wiring_fF just below its range
cell        scpa_unit
kit         sky130A
load_fF     100
wiring_fF   -0.01
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
