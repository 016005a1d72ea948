# Request for a 75 fF load, which has no capacitor cell
cell        scpa_odd
kit         sky130A
load_fF     75
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
