probe nfet
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd d 0 0.9
vg g 0 0.2
.control
op
print -i(vd)
let id = -i(vd)
print id
.endc
