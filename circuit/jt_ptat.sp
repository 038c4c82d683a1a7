.subckt jt_ptat vdda vssa phi1r phi2r iptat ibias c1top

* pair, 1:5 as 2:10 units
* Common-substrate nfet_01v8 pair: the 5x device's source sits on the resistor node r. Units of
* W 20 L 9.5 (190 um^2) hold the pair's offset sigma near 0.19 mV and keep one unit near an
* inversion coefficient of 0.01 at 20 nA.
* The pair alone leaves V_R/T falling about 0.4 % from 30 to 70 C at any unit size (ptat_vr at tt,
* schematic: +0.44 % at 0 C, -0.37 % at 70 C). m2x, one shorter device beside the 5x units, carries
* a few percent of their current with a steeper threshold drift, so its share rises with
* temperature and lifts V_R/T. The process corners tilt the bow that is left, and at W 3.9 L 2
* V_R/T at 0 C read +0.120 % at ss_cold against the 0.11 % line while 70 C read +0.085 % at ff_hot
* against 0.09 %, so no width at that length met both. A longer m2x bends V_R/T less (the sum of
* the two ends at ss_cold fell from 0.133 to 0.084 % at L 4), and W 17 L 4 centres it. With it,
* ptat_vr, schematic: V_R = 1.256 U_T ln 5 at 30 C, tt (54.8 mV), and V_R/T against 30 C of
* +0.058 % at 0 C and +0.039 % at 70 C at tt, +0.098 % and +0.009 % at ss_cold, +0.008 % and
* +0.079 % at ff_hot.
* Junction areas are those of the common-centroid row, in strips of W x 0.29 um. A strip that two
* fingers share gives each half its area and its ends; an end strip belongs whole to its finger.
* The 5x units form one block of ten fingers with d2 at both ends, so r holds only five shared
* strips. One m1 unit sits at each end of the block and shares its drain with two dummy fingers
* outside it (gates on vssa, both sides on d1, no channel current), so d1 holds two end and four
* shared strips, as d2 does. xm1x is a dummy of m2x's size whose drain matches m2x's. Its source is
* xd1b's end strip, which xd1b counts. d1 and d2 then carry 39.73 um^2 each, and their junction
* currents at 70 C differ by 0.18 pA (leakage). The pfet mirror feeds both drains, so a difference
* in their leakage would move the pair's current ratio and V_R.
* Drawn this way, the trimmed error at 70 C fell from +1.00, +0.83 and +1.23 C to +0.50, +0.30 and
* +0.62 C at tt, ss_cold and ff_hot (conversion, schematic).
xm1a d1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
xd1a d1 vssa d1 vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xd1b d1 vssa d1 vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=5.8 as=2.9 pd=36.68 ps=20.29
xm1x d1 vssa d1 vssa sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=0 pd=34.58 ps=17
xm2a d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=5.8 as=2.9 pd=40.58 ps=20.29
xm2b d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2c d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2d d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2e d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2f d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2g d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2h d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2i d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xm2j d2 a r vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=5.8 as=2.9 pd=40.58 ps=20.29
xm1b d1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
xd1c d1 vssa d1 vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
xd1d d1 vssa d1 vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=5.8 as=2.9 pd=40.58 ps=20.29
* compensation device, its width sets the V_R/T slope and its length the bow
xm2x d2 a r vssa sky130_fd_pr__nfet_01v8 w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58

* pair cascodes, wide so that their gate-source drop sits well below vcn
xn3 a vcn d1 vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 b vcn d2 vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pfet mirror, 2:2 units of W 2 L 20, moderate inversion at 20 nA for a smaller offset, with
* abs(Vgs) near 1.07 V at ss, 0 C
xp1a e1 b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b e1 b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a e2 b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b e2 b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror cascodes, wide for a low source-gate drop under vcp
xp3 a vcp e1 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4 b vcp e2 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nfet cascode bias, a quarter of the core current
* A diode of low W/L sets vcn one weak-inversion drop above the cascodes' own, so the pair's
* drains sit near 6 U_T and follow temperature as the pair's gate does.
* two mirror units in series set the quarter, because a narrower unit does not scale with W
xpbn1 fm b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn2 fn b fm vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbnc vcn vcp fn vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbn vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* pfet cascode bias, a quarter of the core current, mirrored from vcn to keep it off a
xnbp fp vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnbpc vcp vcn fp vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iptat copy, 2 units as m1, drain held at d1 by its cascode
* The two units share one drain strip, because every junction on f1 adds to I_PTAT.
xc1a f1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
xc1b f1 a vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=9.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
xc1c iptat vcn f1 vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ibias copy, 4 units as xnbn under a cascode on the same gate
* W 0.6 keeps these long devices out of the narrowest bin, whose card fails at ss and 70 C.
* The gate capacitance on a sets the core's settling time, so the bias copy, whose ratio the
* loop does not use, hangs on vcn instead.
xc2a f2 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2b f2 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2c f2 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2d f2 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2e ibias vcn f2 vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* The supply ramp couples x high through the MIM. mst pulls b down into a, and msc pulls vcp
* down into vcn, because each cascode bias needs the core's current to come up. Once a is up,
* msd holds x at vssa, so the branch draws no current and injects nothing in operation. mst and
* msd are sized so that the kick ends near the final current at every corner: a stronger msd
* leaves ss at 0 C rising slowly from below, a weaker one lets ff at 70 C overshoot.
xcst x vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmst b x a vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsc vcp x vcn vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd x a vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* c2 switches, equal so that their charge injection cancels
xs1 r phi1r c2top vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 c2top phi2r vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor on r, sixteen times c2
* Each c2 packet dips r by 6 %. A smaller capacitor lets r overshoot during the start-up kick and
* stretches the start-up (at tt and 0 C, 2 pF: 101 us; at ff_hot and 70 C, 6 pF: 90 us, 8 pF: 83 us).
xch r vssa sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* mim array of 5 x 5 units: c1 in the centre, c2 on its four sides, dummies at the corners and
* in the outer ring
xc1 c1top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2n c2top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2e c2top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2s c2top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2w c2top vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm13 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm14 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm15 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm16 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm17 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm18 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm19 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xdm20 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

.ends jt_ptat
