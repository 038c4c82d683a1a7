.subckt jt_integrator VDDA VSSA IPTAT IOUT VCTRL

* k = (1/7) / (1/8) = 8/7, seven pfet units against one and eight nfet units against one, set
* from the closed loop: 9/8 locked at 0.353 MHz at 30 C on tt (schematic).
* The copies are at one eighth scale rather than a quarter because the loop's crossover falls
* with the copy of I_OUT, and at a quarter it sat on the converter regulator's own crossover,
* where the loop rang for over 100 us.
* Every unit is cascoded, with the cascode gates biased from two further pfet units, so the
* ratio follows neither VCTRL nor VDDA and no bias waits for the loop to run.
* The copies' threshold mismatch is most of the trimmed error's spread at 70 C, so the nfet units
* are twice the first cut's area: the 70 C sigma of k against 30 C fell from 0.214 to about
* 0.14 % (integrator at tt, 20 samples). The nfet diodes' gate capacitance on IOUT is a pole in
* the loop, and at four times the area loop_step at tt overshot by 31 %. With pfet units of four
* times the area a conversion at ss_cold, 70 C and 1.98 V fell 35 % after its start and had not
* recovered in its window; their capacitance on IPTAT is the likely cause, not yet shown by a run,
* so the pfet units stay at the first cut's size.

* pfet diode, seven units, I_PTAT in all
xpd1 pi1 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 um2 a unit, 0.93 mV sigma
xpc1 IPTAT pcb pi1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its Vsg sits 0.2 V under the bias diode's
xpd2 pi2 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 IPTAT pcb pi2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd3 pi3 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 IPTAT pcb pi3 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd4 pi4 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 IPTAT pcb pi4 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd5 pi5 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 IPTAT pcb pi5 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd6 pi6 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc6 IPTAT pcb pi6 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd7 pi7 IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc7 IPTAT pcb pi7 VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet copy, one unit, sources I_PTAT/7 into VCTRL
xpo po IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoc VCTRL pcb po VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet diode, eight units, I_OUT in all
xnd1 ni1 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 um2 a unit, 0.53 mV sigma
xnc1 IOUT ncb ni1 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its Vgs sits 0.2 V under the bias diode's
xnd2 ni2 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 IOUT ncb ni2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd3 ni3 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3 IOUT ncb ni3 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd4 ni4 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4 IOUT ncb ni4 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd5 ni5 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc5 IOUT ncb ni5 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd6 ni6 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc6 IOUT ncb ni6 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd7 ni7 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc7 IOUT ncb ni7 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd8 ni8 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc8 IOUT ncb ni8 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet copy, one unit, sinks I_OUT/8 from VCTRL
xno1 no1 IOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoc1 VCTRL ncb no1 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias from two more pfet units
xbp1 ncb IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, I_PTAT/7
xbn1 ncb ncb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow and long: Vgs well above the cascode's
xbp2 nbr IPTAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, I_PTAT/7
xbn2 nbr nbr VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as xbn1
xbn3 pcb nbr VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copies I_PTAT/7 into the pfet bias diode
xbp3 pcb pcb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow and long: Vsg well above the cascode's

* loop capacitor
* With the converter's feedforward unit on VCTRL the loop sees each C1 packet as a step of C1 X / 8
* over the 0.6 pF here and the 0.53 pF unit, about 0.2 of f_PTAT through the ring's gain (a in the
* per-period model), so the error falls to 0.72 of itself each period with no overshoot while a
* stays below 0.25. 1.2 pF settled in 30 us, and 0.3 pF overshot loop_step by 5 % (tt, schematic).
xcint VCTRL VSSA sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* wire loads
cw1 IPTAT VSSA 3f
cw2 IOUT VSSA 3f
cw3 VCTRL VSSA 2f
cw4 pcb VSSA 1f
cw5 ncb VSSA 1f
.ends
