* The probe cell with its g5v0d10v5 PMOS swapped to a 1.8 V one
.subckt probe A B C D
X1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 A B C D sky130_fd_pr__pfet_01v8
+ w=1 l=0.5
R1 A C 1e9
C1 A D 1f
.ends probe

.subckt nest A B C D
Xinner D C B A probe
.ends nest
