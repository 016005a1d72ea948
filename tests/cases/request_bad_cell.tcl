# Unit request with a cell name that is not a plain lower-case identifier
cell        Scpa-unit
kit         sky130A
load_fF     100
wiring_fF   8
carrier_MHz 400
vdd         1.65
vdd2        3.3
corners     {tt ss ff}
