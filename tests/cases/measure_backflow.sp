* Ideal currents at DC sources of 1.8 V, each pulse 100 ps long with 1 ps edges
* IN takes 100 uA back from 100 ps on (10 fC).
* OUT delivers 100 uA from 100 ps on and takes nothing back.
* BOTH delivers 200 uA from 100 ps on (20 fC), then takes 50 uA back from 500 ps on (5 fC).
vin IN 0 1.8
ipushin 0 IN pulse(0 100u 100p 1p 1p 99p 10n)
vout OUT 0 1.8
idrawout OUT 0 pulse(0 100u 100p 1p 1p 99p 10n)
vboth BOTH 0 1.8
idrawboth BOTH 0 pulse(0 200u 100p 1p 1p 99p 10n)
ipushboth 0 BOTH pulse(0 50u 500p 1p 1p 99p 10n)
