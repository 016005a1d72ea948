# Request of the unit cell with its load written as 100.0 fF
cell        scpa_unit
kit         sky130A
load_fF     100.0
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
