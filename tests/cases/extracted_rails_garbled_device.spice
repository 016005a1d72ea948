* A device line cut short before its model and width
.subckt scpa_unit GN1 VDD2
X0 GN1__label1xt0 d2 VDD2__label2xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 w=3.39 l=0.5
X1 GN1__label1xt1 d2 VDD2__label2xt1
Rw0 VDD2 VDD2__label2xt0 1.5
Rw1 VDD2 VDD2__label2xt1 1.5
.ends scpa_unit
