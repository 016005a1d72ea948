* The clean stand-in without its PLATE port
.subckt scpa_unit CLK EN MODE VDD DVDD VDD2 VSS
ve2 E2 VSS pulse({vdd} 0 75p 50p 50p 1800p 2500p)
ve1 E1 VSS pulse({vdd} 0 1350p 50p 50p 1100p 2500p)
vgn1 GN1 VSS pulse({vdd2} 0 1175p 50p 50p 1250p 2500p)
vgp1 GP1 VSS pulse({vdd2} 0 1375p 50p 50p 900p 2500p)
vgp3 GP3 VSS pulse({vdd} 0 1375p 50p 50p 900p 2500p)
.ends scpa_unit

.subckt scpa_cap_100f TOP BOT
c1 TOP BOT 100f
.ends scpa_cap_100f
