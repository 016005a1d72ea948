* The clean stand-in with a dip of the plate to 0.45 V in cycle 4, from
* 12.00 ns to 12.15 ns, while the plate is high
.subckt scpa_unit CLK EN MODE PLATE VDD DVDD VDD2 VSS
ve2 E2 VSS pulse({vdd} 0 75p 50p 50p 1800p 2500p)
ve1 E1 VSS pulse({vdd} 0 1350p 50p 50p 1100p 2500p)
vgn1 GN1 VSS pulse({vdd2} 0 1175p 50p 50p 1250p 2500p)
vgp1 GP1 VSS pulse({vdd2} 0 1375p 50p 50p 900p 2500p)
vgp3 GP3 VSS pulse({vdd} 0 1375p 50p 50p 900p 2500p)
vplate PLATE DIP pulse(0 {vdd} 1475p 50p 50p 1150p 2500p)
vdip DIP VSS pwl(0 0 12n 0 12.05n -1.2 12.1n -1.2 12.15n 0)
rload VDD VSS 10k
.ends scpa_unit

.subckt scpa_cap_100f TOP BOT
c1 TOP BOT 100f
.ends scpa_cap_100f
