.subckt jt_phases VDDA VSSA CLK PHI1 PHI2

* input buffer
xbn1 clkb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long input stage: little crowbar on slow edges
xbp1 clkb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long input stage: little crowbar on slow edges
xbn2 clka clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xbp2 clka clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for mobility

* phase 1 gate, high while CLK is high and phase 2 has ended
* The current-limiting pfet sits next to the output, so its own channel charge does not
* speed the rise, which a limiter at VDDA did.
xan1 q1 clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xan2 q1 fb2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: keeps the feedback input light
xap1 a1 clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate load small
xap2 a2 fb2 a1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate load small
xap0 q1 VSSA a2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on VSSA, L 7: slow rise sets the gap, 4.9 ns at tt

* phase 2 gate, high while CLK is low and phase 1 has ended
xcn1 q2 clka VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xcn2 q2 fb1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: keeps the feedback input light
xcp1 c1 clka VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate load small
xcp2 c2 fb1 c1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, gate load small
xcp0 q2 VSSA c2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on VSSA, L 7: slow rise sets the gap, 4.9 ns at tt

* output drivers, sized for about 20 fF of switch gates and wire
xdn1 q1b q1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: limits crowbar on the slow rise
xdp1 q1b q1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: limits crowbar on the slow rise
xdn2 PHI1 q1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives about 10 fF in under 1 ns
xdp2 PHI1 q1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives about 10 fF in under 1 ns
xen1 q2b q2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: limits crowbar on the slow rise
xep1 q2b q2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.5: limits crowbar on the slow rise
xen2 PHI2 q2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives about 10 fF in under 1 ns
xep2 PHI2 q2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives about 10 fF in under 1 ns

* gap delays, taken from the driven phase so the gap includes the driver
xf1n f1 PHI1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf1p f1 PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf2n fb1 f1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xf2p fb1 f1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xg1n g1 PHI2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xg1p g1 PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xg2n fb2 g1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xg2p fb2 g1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* wire loads
cw1 clkb VSSA 0.5f
cw2 clka VSSA 1f
cw3 q1 VSSA 0.5f
cw4 q2 VSSA 0.5f
cw5 fb1 VSSA 0.5f
cw6 fb2 VSSA 0.5f
cw7 PHI1 VSSA 2f
cw8 PHI2 VSSA 2f
.ends
