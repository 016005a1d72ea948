* Ideal current into a 1.8 V source, and a marker ramp for measured window edges
* IN takes 100 uA back from 100 ps to 200 ps with 1 ps edges (10 fC): 5.05 fC
* after 150 ps and 4.95 fC before it.
* MARK rises from 0 at 140 ps to 1.8 V at 160 ps, through 0.9 V at 150 ps, and
* falls back from 700 ps to 720 ps, through 1.62 V at 702 ps. FLAT stays low.
vsup SUP 0 1.8
vin IN 0 1.8
ipushin 0 IN pulse(0 100u 100p 1p 1p 99p 10n)
vmark MARK 0 pwl(0 0 140p 0 160p 1.8 700p 1.8 720p 0)
vflat FLAT 0 0
