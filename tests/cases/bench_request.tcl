# Request with values unlike the unit cell's, for the bench writer
cell        scpa_half
kit         sky130A
load_fF     50
wiring_fF   12
carrier_MHz 500
vdd         1.8
vdd2        3.0
corners     {tt ss ff}
