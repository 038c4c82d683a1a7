* a transistor without its length
.subckt jt_ptat vdda vssa phi1r phi2r iptat ibias c1top
xm1a d1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 ad=2.9 as=5.8 pd=20.29 ps=40.58
.ends jt_ptat
