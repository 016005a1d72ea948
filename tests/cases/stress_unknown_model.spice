* A device of a model outside the judged classes
.subckt probe A B C D
X1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 A B C D sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
.ends probe
