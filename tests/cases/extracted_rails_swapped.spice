* The network of extracted_rails.spice with its lines in the other order and
* every finger's drain and source swapped
.subckt scpa_unit VDD2 GP1 GN1 PLATE
Cw1 PLATE__label4xt0 GP1__label3xt0 4e-16
Cw0 VDD2__label2xn0 GN1__label1xt0 1.2e-15
Rw10 VDD2__label2xt1 GN1__label1xt1 0.01
Rw9 GN1__label1xt1 GN1__label1xt0 0.3
Rw8 VDD2__label2xn1 VDD2__label2xt9 7
Rw7 VDD2__label2xt3 VDD2__label2xn1 5
Rw6 VDD2__label2xt2 VDD2__label2xn2 2
Rw5 VDD2__label2xn2 VDD2__label2xn1 4
Rw4 VDD2__label2xt2 VDD2__label2xn1 2
Rw3 VDD2__label2xn1 VDD2 2
Rw2 VDD2__label2xt1 VDD2__label2xn0 1
Rw1 VDD2__label2xt0 VDD2__label2xn0 1
Rw0 VDD2__label2xn0 VDD2 1.5
X4 GN1__label1xt2 GP1__label3xt1 PLATE__label4xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=1.0 pd=7.21 as=1.0 ps=7.21 w=6.92 l=0.5
X3 VDD2__label2xt3 lsm__a_60_20t0 mb__a_50_20t0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.67 as=0.49 ps=3.67 w=3.38 l=0.5
X2 VDD2__label2xt2 u1__a_30_20t0 GP1__label3xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.66 as=0.49 ps=3.66 w=3.37 l=0.5
X1 GN1__label1xt1 d2__a_10_20t1 VDD2__label2xt1 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.68 as=0.49 ps=3.68 w=3.39 l=0.5
X0 VDD2__label2xt0 d2__a_10_20t0 GN1__label1xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.68 as=0.49 ps=3.68 w=3.39 l=0.5
.ends scpa_unit
