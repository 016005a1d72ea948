* Ideal stand-in for scpa_unit and its load at 400 MHz. In every cycle,
* whatever EN and MODE do, E2 falls 100 ps after CLK rises, E1 100 ps after
* CLK falls (at 1375 ps), GN1 falls at
* 1200 ps, GP1 and GP3 at 1400 ps, and the plate is high from 1500 ps to
* 2700 ps (midpoints of 50 ps ramps).
.subckt scpa_unit CLK EN MODE PLATE VDD DVDD VDD2 VSS
ve2 E2 VSS pulse({vdd} 0 75p 50p 50p 1800p 2500p)
ve1 E1 VSS pulse({vdd} 0 1350p 50p 50p 1100p 2500p)
vgn1 GN1 VSS pulse({vdd2} 0 1175p 50p 50p 1250p 2500p)
vgp1 GP1 VSS pulse({vdd2} 0 1375p 50p 50p 900p 2500p)
vgp3 GP3 VSS pulse({vdd} 0 1375p 50p 50p 900p 2500p)
vplate PLATE VSS pulse(0 {vdd} 1475p 50p 50p 1150p 2500p)
rload VDD VSS 10k
.ends scpa_unit

.subckt scpa_cap_100f TOP BOT
c1 TOP BOT 100f
.ends scpa_cap_100f
