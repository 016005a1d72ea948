* Schematic stand-ins for scpa_switch and scpa_cap_100f at the first-cut sizes.
* Junctions are 0.29 um diffusion strips with the drains shared between finger pairs.

.subckt scpa_switch PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD
xmn1 PLATE GN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=4
+ ad=1.74 as=2.61 pd=1.16 ps=7.74
xmp1 PLATE GP1 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=28 l=0.5 nf=4
+ ad=4.06 as=6.09 pd=1.16 ps=15.74
xmn3 VDD GN3 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=140 l=0.5 nf=20
+ ad=20.3 as=22.33 pd=5.8 ps=20.38
xmp3 PLATE GP3 X W sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=20
+ ad=20.3 as=22.33 pd=5.8 ps=20.38
xmwv W GWV DVDD W sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16
xmwh W GWH VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16
.ends scpa_switch

.subckt scpa_cap_100f TOP BOT
xcap TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
.ends scpa_cap_100f
