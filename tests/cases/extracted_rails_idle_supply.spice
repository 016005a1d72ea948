* VSS is a port, but no last stage pulls down to it
.subckt scpa_unit GN1 VDD2 VSS
X0 GN1__label1xt0 d2 VDD2__label2xt0 VDD2__label2xt9 sky130_fd_pr__pfet_g5v0d10v5 w=3.39 l=0.5
X1 mb lsm VSS__label3xt0 VSS__label3xt9 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
Rw0 VDD2 VDD2__label2xt0 1
Rw1 VSS VSS__label3xt0 1
.ends scpa_unit
