* A capacitor line whose value has no number
.subckt scpa_unit PLATE VDD2 VSS
X0 PLATE__a_1t0 gp1__a_3t0 VDD2__label2xt0 VDD2__label2xt1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
Cw0 PLATE__a_1t0 VSS 2f
Cw1 gp1__a_3t0 VSS f
.ends scpa_unit
