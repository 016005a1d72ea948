nfet_g5v0d10v5 drain current at vgs = 3.3 V and vds = 1.65 V
* The tt models and corner lines go in after the title.
xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
vd d 0 1.65
vg g 0 3.3
.control
op
let id = -i(vd)*1e6
echo "id = $&id"
.endc
.end
