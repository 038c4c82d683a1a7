* two blocks as the spread bench reads them
.subckt jt_ptat vdda vssa phi1r phi2r iptat ibias c1top
xm1a d1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
xp1a e1 b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 c1top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
.ends jt_ptat
.subckt jt_integrator VDDA VSSA IPTAT IOUT VCTRL
xpo po IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
