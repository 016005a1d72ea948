* Ideal waveforms around a 1.65 V supply
* ONE: 0.5 V over the supply at 1.1 ns, 0.3 V under ground at 2.6 ns
* EARLY: 0.4 V over at 1.1 ns and 0.2 V over at 1.6 ns, then 0.4 V under at 2.6 ns and 0.2 V under at 3.1 ns
* LATE: the same peaks in the other order
* LOW: settles 0.1 V under the supply and never overshoots
* HALF: 1 V up to 2 ns, then 2 V
* REF_LEVEL: a node named like a measured level
vsup SUP 0 1.65
vone ONE 0 pwl(0 0 1n 1.65 1.1n 2.15 1.2n 1.65 2.4n 1.65 2.5n 0 2.6n -0.3 2.7n 0)
vearly EARLY 0 pwl(0 0 1n 1.65 1.1n 2.05 1.2n 1.65 1.5n 1.65 1.6n 1.85 1.7n 1.65
+ 2.4n 1.65 2.5n 0 2.6n -0.4 2.7n 0 3n 0 3.1n -0.2 3.2n 0)
vlate LATE 0 pwl(0 0 1n 1.65 1.1n 1.85 1.2n 1.65 1.5n 1.65 1.6n 2.05 1.7n 1.65
+ 2.4n 1.65 2.5n 0 2.6n -0.2 2.7n 0 3n 0 3.1n -0.4 3.2n 0)
vlow LOW 0 pwl(0 0 1n 1.55)
vhalf HALF 0 pwl(0 1 2n 1 2.001n 2)
vref REF_LEVEL 0 1.65
