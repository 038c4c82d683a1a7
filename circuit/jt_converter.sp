.subckt jt_converter VDDA VSSA VREF PHI1F PHI2F C1TOP IBIAS IOUT VCTRL

* C1 switches
* minimum size for the least channel charge; a few kohm on ss at 1.62 V still settles C1 in nanoseconds
xs1 C1TOP PHI1F X VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 C1TOP PHI2F VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 25.6 C1, the least the design review allows with margin: the packet dips X by 23 mV
* (converter_charge at tt, schematic), and the pass pole gm/C_X falls with every unit added
xhold X VSSA sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* bias mirror, 28 nA in (IBIAS at tt, 30 C), 4.7 nA out
xb1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb7 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5 NBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail mirror, 1:1 for 4.7 nA
xt1 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 TAIL NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
* wide nfet pair in weak inversion leaves the tail 0.20 V on ss_cold (regulator_step); X on the diode side
xi1 D X TAIL VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi2 G VREF TAIL VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long loads for gain
xl1 D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 G D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor, 1.0 pF
* Above the amplifier's integrator G follows X, so the pass device loads X like a diode and the
* output current follows the packet rate with the pass pole gm/C_X, near 29 kHz (by hand). The
* integrator, the pair's 70 nS over this capacitor (11 kHz), returns X to VREF. In the closed loop
* f_PTAT follows the packet charge C1 X, so X's return sets the loop's slowest mode: 2.5 kHz
* (2.05 pF on a 2.3 nA tail) left f_PTAT drifting for over 100 us (conversion at tt, 30 C). At
* 11 kHz IOUT carries the charge that C_X takes back, a slow overshoot of 19 % on a step of the
* packet rate (regulator_step at tt), which the loop integrates away.
xmiller G X sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* pass device and output copy
* A pfet pass device is used because an nfet follower under a pfet diode has no drain voltage left:
* these units take 0.83 V on ss_cold (regulator_step), so a diode of them would hold the follower's
* drain 0.19 V above X, too little for the cascode that the diode side of the copy needs.
* Four units of 12 um^2, short and wide for the highest gm/I (22 /V against 17 /V at L 6,
* regulator_step at tt), so the pass pole stays where the loop's damping needs it. Two units pass
* and two copy, and the pairs exchange roles on every PHI2F. IOUT then averages both pairs over two
* periods, and their threshold mismatch, which gave the copy ratio a sigma of 3.4 % (converter_charge
* at tt, six samples), falls to 0.4 %. G is too slow to follow the exchange, so both pairs keep one
* gate voltage.
xua UA G VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xub UB G VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xuc UC G VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xud UD G VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* exchange switches, minimum pfets under the cascodes, whose sources sit near VDDA - 0.57 V on
* ss_cold, so an on switch drops millivolts and an off one sees its gate 0.57 V above its source
xsap NPASS SELA UA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaq NCOPY SELB UA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp NPASS SELA UB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbq NCOPY SELB UB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscp NPASS SELB UC VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscq NCOPY SELA UC VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp NPASS SELB UD VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdq NCOPY SELA UD VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* exchange toggle, a two-phase master-slave stage on the FPTAT phases, fed back inverted
* MS and SL each hold their level through a weak keeper while their transmission gate is off. Left
* dynamic for half a period, they leaked to mid-supply at 70 C on ff, where every inverter of the
* stage conducts and SELA and SELB half open all eight exchange switches.
xi1n P1B PHI1F VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p P1B PHI1F VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n P2B PHI2F VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p P2B PHI2F VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n SELA PHI1F MS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p SELA P1B MS VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2n MSB MS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p MSB MS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n MSB PHI2F SL VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p MSB P2B SL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n SELB SL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p SELB SL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3n MS MSB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 4: the gate writes over it; at L 1 writes stalled at mid-supply on tt and ss
xm3p MS MSB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n SL SELB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, L 4
xs4p SL SELB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n SELA SELB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p SELA SELB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cascode gates sit on VSSA and need no bias. At the operating point of regulator_step (schematic)
* the units keep 0.57 V and the cascode 0.45 V on ss_cold, and the cascode 0.37 V on ff_hot.
xpc X VSSA NPASS VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc IOUT VSSA NCOPY VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedforward of the hold capacitor's charge into VCTRL
* The output copy carries the pass device's whole current, so every move of X (a step of VREF, the
* start-up) also sends (C_X + C_miller) dX/dt into IOUT, and the integrator took it as packets: a
* 40 mV step of VREF put three times the new lock's change of charge into VCTRL. This unit, an
* eighth of C_X and the Miller capacitor, returns that charge to VCTRL, so the loop sees the packets
* alone. Per packet it adds a dip of C1 X / 8 to VCTRL, which the copy then takes back.
xfeed X VCTRL sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2

* wire loads
cx X VSSA 5f
cg G VSSA 3f
cd D VSSA 2f
ctail TAIL VSSA 2f
cbias NBIAS VSSA 2f
cpass NPASS VSSA 2f
ccopy NCOPY VSSA 2f
cunits UA VSSA 1f
cunitb UB VSSA 1f
cunitc UC VSSA 1f
cunitd UD VSSA 1f
csel SELA VSSA 2f
cselb SELB VSSA 2f
cms MS VSSA 0.5f
csl SL VSSA 0.5f
.ends
