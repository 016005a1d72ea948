* Ideal 50 ps gate ramps across a 1.8 V supply, apart by the parameter offset
* OFF falls at 1 ns and ON rises offset later. ON falls at 3 ns and OFF rises offset later.
* HALF sits at half the supply and FLAT stays low.
.param offset=80p
vsup SUP 0 1.8
vhalf HALF 0 0.9
voff OFF 0 pwl(0 1.8 1n 1.8 1.05n 0 {3n+offset} 0 {3.05n+offset} 1.8)
von ON 0 pwl(0 0 {1n+offset} 0 {1.05n+offset} 1.8 3n 1.8 3.05n 0)
vflat FLAT 0 0
