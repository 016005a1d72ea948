* Ideal capacitors charged by ramp sources: 100 fF from 0 to 1 V and
* 25 fF from 3.3 V down to 1.3 V, both between 100 ps and 600 ps.
* FLAT stays at 1 V and charges nothing.
vup UP 0 pwl(0 0 100p 0 600p 1)
cup UP 0 100f
vdown DOWN 0 pwl(0 3.3 100p 3.3 600p 1.3)
cdown DOWN 0 25f
vflat FLAT 0 1
cflat FLAT 0 50f
