.subckt jt_converter VDDA VSSA VREF PHI1F PHI2F C1TOP IBIAS IOUT

* C1 switches
* minimum size for the least channel charge; a few kohm on ss at 1.62 V still settles C1 in nanoseconds
xs1 C1TOP PHI1F X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 C1TOP PHI2F VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 31 C1: the packet dips X by 19.3 mV (converter_charge at tt, schematic)
xhold X VSSA sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* bias mirror, 28 nA in (IBIAS at tt, 30 C), 4.7 nA out
xb1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb7 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5 NBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail mirror, 5 nA
* A 10 nA tail put the crossover at the pass device's pole on the hold capacitor, and X rang for more than 30 periods.
xt1 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 TAIL NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
* wide nfet pair in weak inversion leaves the tail 0.18 V on ss_cold (regulator_step); X on the diode side
xi1 D X TAIL VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi2 G VREF TAIL VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long loads for gain
xl1 D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 G D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor, so the pass device acts as a follower above the loop's crossover
* With 1.35 pF and 5 nA in the tail the crossover is near 8 kHz, below the pass pole near 20 kHz (by hand).
xmiller G X sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* pass device and output copy
* A pfet pass device is used because an nfet follower under a pfet diode has no drain voltage left:
* these units take 1.01 V on ss_cold (regulator_step), so a diode of them would hold the follower's
* drain at 0.61 V, level with X.
* two units a side in moderate inversion, kept small because their gates load G
xp1 NPASS G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 NPASS G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1 NCOPY G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 NCOPY G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cascode gates sit on VSSA and need no bias. At the operating point of regulator_step (schematic)
* the units keep 0.56 V and the cascode 0.46 V on ss_cold, and the cascode 0.37 V on ff_hot.
xpc X VSSA NPASS VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc IOUT VSSA NCOPY VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cx X VSSA 5f
cg G VSSA 3f
cd D VSSA 2f
ctail TAIL VSSA 2f
cbias NBIAS VSSA 2f
cpass NPASS VSSA 1f
ccopy NCOPY VSSA 1f
.ends
