* Hand-written cell for the wiring figures
.subckt scpa_unit CLK PLATE VDD VDD2 VSS
X0 PLATE__a_1t0 gn1__a_2t0 VSS__label1xt0 VSS__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X1 PLATE__a_1t1 gp1__a_3t0 VDD2__label2xt0 VDD2__label2xt1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
X2 xsw_x__a_4t0 gp3__a_5t0 PLATE__a_1t2 xsw_w__a_6t0 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5
X3 VDD__label3xt0 gn3 xsw_x__a_4t1 VSS__label1xt2 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5
Rw0 PLATE PLATE__a_1t0 0.5
Rw1 xsw_x__a_4t0 xsw_x__a_4t1 1.25
Cw0 PLATE__a_1t0 VSS__label1xt0 2f
Cw1 PLATE__a_1t1 gp3__a_5t0 5e-16
Cw2 xsw_x__a_4t0 VDD 1.25f
Cw3 xsw_w__a_6t0 VDD2__label2xt1 3e-15
Cw4 gn1__a_2t0 0 0.75f
Cw5 gp1__a_3t0 VSS 1f
Cw6 gp3__a_5t0 VSS__label1xt2 2.5e-16
Cw7 VDD VSS 10f
Cw8 CLK__label4xt0 gn3 0.4f
Cw9 VDD2__label2xt0 0 2.5f
.ends scpa_unit
