* Ideal circuits either side of the specification's 200 ps edge and 2.2 pJ energy rows
* SLOW and QUICK: 925 ohm and 895 ohm into 100 fF, so RC ln 9 is 203.2 ps and 196.7 ps,
* stepped in 1 ps from 0 to 1.65 V at 100 ps and back to 0 at 1.1 ns.
vsup SUP 0 1.65
vin IN 0 pwl(0 0 100p 0 101p 1.65 1100p 1.65 1101p 0)
rslow IN SLOW 925
cslow SLOW 0 100f
rquick IN QUICK 895
cquick QUICK 0 100f
* VBIG and VSMALL step to 3.3 V at 100 ps and charge 205 fF and 199 fF through 1 kohm,
* so each delivers C V^2: 2.232 pJ and 2.167 pJ.
vbig BIG 0 pwl(0 0 100p 0 101p 3.3)
rbig BIG BIGC 1k
cbig BIGC 0 205f
vsmall SMALL 0 pwl(0 0 100p 0 101p 3.3)
rsmall SMALL SMALLC 1k
csmall SMALLC 0 199f
