* Extracted-style netlist of a made-up cell, for the wiring reader
.subckt scpa_unit CLK EN MODE PLATE VDD DVDD VDD2 VSS
X0 PLATE__a_1_2t0 gn1 VSS__label1 VSS__label1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.8 pd=6.2 as=0.4 ps=3.1 w=7 l=0.5
X1 PLATE__a_1_2t1 gp1__a_3_4t0 VDD2__label2 VDD2__label2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.8 pd=6.2 as=0.4 ps=3.1 w=6.5 l=0.5
X2 pdn gb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3.4 as=0.4 ps=3.4 w=1.4 l=0.15
Cw0 PLATE__a_1_2t0 VSS__label1 2.5e-15
Cw1 PLATE__a_1_2t1 gp1__a_3_4t0 1.5f
Cw2 pdn gb__x 0.25f
Cw3 xsw_x__y PLATE 4e-16
Cw4 CLK__label5 pdn 1e-15
.ends scpa_unit
.subckt other A B
Cw9 A B 1p
.ends other
