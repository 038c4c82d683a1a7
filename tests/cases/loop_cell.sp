.subckt jt_cell vdda vssa in out
* a mirror with a hold capacitor
xm1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc hold vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm3 hold mid vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt jt_other vdda vssa
xm9 inner vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
