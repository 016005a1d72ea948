* Hand-worked VDD2 network: GN1's pull-up sees 1.5 + 1 || 1 = 2 ohm, GP1's
* sees 2 + 2 || (4 + 2) = 3.5 ohm
.subckt scpa_unit PLATE GN1 GP1 VDD2
X0 GN1__label1xt0 d2__a_10_20t0 VDD2__label2xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.68 as=0.49 ps=3.68 w=3.39 l=0.5
X1 VDD2__label2xt1 d2__a_10_20t1 GN1__label1xt1 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.68 as=0.49 ps=3.68 w=3.39 l=0.5
X2 GP1__label3xt0 u1__a_30_20t0 VDD2__label2xt2 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.66 as=0.49 ps=3.66 w=3.37 l=0.5
X3 mb__a_50_20t0 lsm__a_60_20t0 VDD2__label2xt3 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.67 as=0.49 ps=3.67 w=3.38 l=0.5
X4 PLATE__label4xt0 GP1__label3xt1 GN1__label1xt2 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=1.0 pd=7.21 as=1.0 ps=7.21 w=6.92 l=0.5
Rw0 VDD2 VDD2__label2xn0 1.5
Rw1 VDD2__label2xn0 VDD2__label2xt0 1
Rw2 VDD2__label2xn0 VDD2__label2xt1 1
Rw3 VDD2 VDD2__label2xn1 2
Rw4 VDD2__label2xn1 VDD2__label2xt2 2
Rw5 VDD2__label2xn1 VDD2__label2xn2 4
Rw6 VDD2__label2xn2 VDD2__label2xt2 2
Rw7 VDD2__label2xn1 VDD2__label2xt3 5
Rw8 VDD2__label2xt9 VDD2__label2xn1 7
Rw9 GN1__label1xt0 GN1__label1xt1 0.3
Rw10 GN1__label1xt1 VDD2__label2xt1 0.01
Cw0 GN1__label1xt0 VDD2__label2xn0 1.2e-15
Cw1 GP1__label3xt0 PLATE__label4xt0 4e-16
.ends scpa_unit
