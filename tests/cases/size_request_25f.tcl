# Request of the unit cell with the 25 fF capacitor cell
cell        scpa_quarter
kit         sky130A
load_fF     25
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
