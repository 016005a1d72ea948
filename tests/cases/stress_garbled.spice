* A bipolar device the stress command has no class for
.subckt probe A B C D
X1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
Q1 A B C qnpn
.ends probe
