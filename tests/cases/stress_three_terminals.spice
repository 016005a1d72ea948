* A MOSFET line with its body terminal missing
.subckt probe A B C D
X1 A B C sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends probe
