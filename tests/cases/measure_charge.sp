* Gate-like source at 3.3 V. 100 uA is drawn from it for 100 ps from 100 ps on,
* and pushed into it for 100 ps from 1.1 ns on (1 ps edges, 10 fC each).
vg G 0 3.3
idraw G 0 pulse(0 100u 100p 1p 1p 99p 10n)
ipush 0 G pulse(0 100u 1100p 1p 1p 99p 10n)
