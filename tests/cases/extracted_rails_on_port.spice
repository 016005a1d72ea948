* A pull-up whose supply side is the VDD2 port node itself
.subckt scpa_unit GP3 VDD2
X0 GP3__label1xt0 z__a_10_20t0 VDD2 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 w=3.27 l=0.5
X1 VDD2__label2xt1 z__a_10_20t1 GP3__label1xt1 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 w=3.27 l=0.5
Rw0 VDD2 VDD2__label2xt1 1.5
Rw1 VDD2__label2xt1 VDD2__label2xt9 3
.ends scpa_unit
