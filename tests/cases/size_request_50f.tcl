# Request of the unit cell with the 50 fF capacitor cell
cell        scpa_half
kit         sky130A
load_fF     50
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
