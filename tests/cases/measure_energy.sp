* Ideal 100 fF capacitors charged through 1 kOhm
* VDD2 is switched in at 100 ps. STEP goes to 3.3 V at 100 ps and down to 1.65 V at 2 ns.
vvdd2 VDD2 0 3.3
vclose CLOSE 0 pwl(0 0 100p 0 101p 1)
s1 VDD2 N CLOSE 0 ideal
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15
r1 N OUT 1k
c1 OUT 0 100f
* The open switch would otherwise charge the capacitor in the operating point
.ic v(N)=0 v(OUT)=0

vstep STEP 0 pwl(0 0 100p 0 101p 3.3 2000p 3.3 2001p 1.65)
r2 STEP OUT2 1k
c2 OUT2 0 100f
