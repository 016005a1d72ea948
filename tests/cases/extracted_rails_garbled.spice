* A resistor line without its value
.subckt scpa_unit GN1 VDD2
X0 GN1__label1xt0 d2 VDD2__label2xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 w=3.39 l=0.5
Rw0 VDD2 VDD2__label2xn0 1.5
Rw1 VDD2__label2xn0 VDD2__label2xt0
.ends scpa_unit
