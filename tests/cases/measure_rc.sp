* Ideal 1 kOhm and 100 fF, stepped in 1 ps from 0 to top at 100 ps and down to bottom at 1.1 ns
.param top=1.65 bottom=0
vsup SUP 0 1.65
vin IN 0 pwl(0 0 100p 0 101p {top} 1100p {top} 1101p {bottom})
r1 IN OUT 1k
c1 OUT 0 100f
