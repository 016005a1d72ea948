* Two devices across the same four nets, for the stress command's tests
.subckt probe A B C D
X1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 A B C D sky130_fd_pr__pfet_g5v0d10v5
+ w=1 l=0.5
R1 A C 1e9
C1 A D 1f
.ends probe

.subckt nest A B C D
Xinner D C B A probe
.ends nest
