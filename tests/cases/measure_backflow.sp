* Ideal currents at DC sources of 1.8 V, each pulse 100 ps long with 1 ps edges
* IN takes 100 uA back from 100 ps on (10 fC).
* OUT delivers 100 uA from 100 ps on and takes nothing back.
* BOTH delivers 200 uA from 100 ps on (20 fC), then takes 50 uA back from 500 ps on (5 fC).
* OVER takes 101 uA back (10.1 fC) and UNDER 99 uA (9.9 fC), either side of the 10 fC row.
vin IN 0 1.8
ipushin 0 IN pulse(0 100u 100p 1p 1p 99p 10n)
vout OUT 0 1.8
idrawout OUT 0 pulse(0 100u 100p 1p 1p 99p 10n)
vboth BOTH 0 1.8
idrawboth BOTH 0 pulse(0 200u 100p 1p 1p 99p 10n)
ipushboth 0 BOTH pulse(0 50u 500p 1p 1p 99p 10n)
vover OVER 0 1.8
ipushover 0 OVER pulse(0 101u 100p 1p 1p 99p 10n)
vunder UNDER 0 1.8
ipushunder 0 UNDER pulse(0 99u 100p 1p 1p 99p 10n)
