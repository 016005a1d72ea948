* A cell without GP1
.subckt scpa_unit PLATE VDD VDD2 VSS
X0 PLATE__a_1t0 gn1__a_2t0 VSS__label1xt0 VSS__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X2 xsw_x__a_4t0 gp3__a_5t0 PLATE__a_1t2 xsw_w__a_6t0 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5
Cw0 PLATE__a_1t0 VSS__label1xt0 2f
Cw2 xsw_x__a_4t0 VDD 1.25f
Cw3 xsw_w__a_6t0 VDD2 3e-15
Cw4 gn1__a_2t0 0 0.75f
Cw6 gp3__a_5t0 VSS 2.5e-16
.ends scpa_unit
