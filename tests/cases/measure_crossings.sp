* Ideal triangle between 0.4 V and 1.2 V around half of a 1.6 V supply
* WAVE crosses 0.8 V rising at 0.15, 1.2, 2.0, 2.8 and 3.6 ns, and falling at
* 0.45, 1.6, 2.4 and 3.2 ns. FLAT stays low.
vsup SUP 0 1.6
vwave WAVE 0 pwl(0 0.4 0.3n 1.2 0.6n 0.4 1n 0.4 1.4n 1.2 1.8n 0.4 2.2n 1.2 2.6n 0.4
+ 3n 1.2 3.4n 0.4 3.8n 1.2 4n 1.2)
vflat FLAT 0 0
