# Unit request without cell
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
