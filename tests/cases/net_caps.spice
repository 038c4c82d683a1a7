* two nets and ground
.subckt two a b vssa
X0 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 a vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
Cw0 a vssa 1.5e-14
Cw1 a b 2f
Cw2 b vssa 0.003p
.ends two
