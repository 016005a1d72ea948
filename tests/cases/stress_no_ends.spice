* A subcircuit that never ends
.subckt probe A B C D
X1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
