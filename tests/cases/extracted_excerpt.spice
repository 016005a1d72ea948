* Lines in the manner of the sign-off's extraction of scpa_unit, written for
* the test and trimmed to a few pieces of each switch net
.subckt scpa_unit CLK EN MODE PLATE VDD DVDD VDD2 VSS
X3 PLATE__label8xt41 gp3__label2xt91 xsw_x__a_59048_1470t41 xsw_w__w_58810_3246t22 sky130_fd_pr__pfet_g5v0d10v5 ad=1.0034 pd=7.21 as=1.0034 ps=7.21 w=6.92 l=0.5
X5 DVDD__label11xt163 z__a_45942_4532t15 gp3__label2xt29 VSS__label10xt259 sky130_fd_pr__nfet_g5v0d10v5 ad=0.47415 pd=3.56 as=0.47415 ps=3.56 w=3.27 l=0.5
X9 gp1__label1xt8 u1__a_15238_4532t16 VDD2__label12xt169 VDD2__label12xt168 sky130_fd_pr__pfet_g5v0d10v5 ad=0.48865 pd=3.66 as=0.9773 ps=7.32 w=3.37 l=0.5
X12 gn1__label0xt5 d2 VDD2__label12xt141 VDD2__label12xt140 sky130_fd_pr__pfet_g5v0d10v5 ad=0.49155 pd=3.68 as=0.49155 ps=3.68 w=3.39 l=0.5
X15 VDD2__label12xt299 gwh__a_30190_7728t41 gp3__label2xt56 VDD2__label12xt298 sky130_fd_pr__pfet_g5v0d10v5 ad=0.493 pd=3.69 as=0.493 ps=3.69 w=3.4 l=0.5
Rw337 gp3__label2xn242 gp3__label2xt20 1.02083e+06
Rw338 gp3__label2xn242 gp3__label2xt91 45.7218
Rw1203 VDD2 VDD2__label12xt299 0.412087
Cw612 DVDD__label11xn338 gp3__label2xn242 3.12874e-16
Cw613 gp3__label2xt91 PLATE__label8xt41 1.84502e-15
Cw614 gp3__label2xt29 VSS__label10xt259 6.2017e-16
Cw615 gp3__label2xn242 xsw_w__w_58810_3246n9 9.6405e-17
Cw616 gp3__label2xt56 VDD2__label12xt299 4.25e-16
Cw617 z__a_45942_4532n11 gp3__label2xt29 2.03116e-16
Cw701 PLATE__label8xt41 VSS 3.3012e-15
Cw702 xsw_x__a_59048_1470t41 VDD__label9xt2 2.8114e-15
Cw703 xsw_w__w_58810_3246t22 DVDD__label11xt97 1.25e-15
Cw704 gn1__label0xt5 VSS__label10xt122 7.3e-16
Cw705 gp1__label1xt8 VDD2__label12xt169 6.6e-16
.ends scpa_unit
