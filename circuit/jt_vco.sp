.subckt jt_vco VDDA VSSA VCTRL CLKOUT

* supply filter
* Every device of the cell, wells too, runs from vf. On VDDA itself, 100 mVpp of 12.5 MHz ripple
* moved the reference by about a third in current through its triode string, and the restoring
* stage put that into the period, which then wandered by about 2 % over tens of us, too slowly for
* the loop. The cell's 0.1 uA drops about 20 mV here, which the loop takes up.
xfr VDDA vf VSSA sky130_fd_pr__res_high_po_0p35 l=35 $ about 0.2 Mohm, with xfc a 0.8 us pole, about 2.5 mVpp left of the ripple by hand
xfc vf VSSA sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF

* reference, a pfet beta multiplier
* The 4x side runs from vf through the triode string, so I = n U_T ln 4 / R, with R near
* 0.7 Mohm a device, 6.2 nA a branch at tt. The reference sets the top frequency and the
* restoring stage's current.
xbp0 pg pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the pair, weak inversion at 6 nA
xbp1a ng pg rs vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 as four units
xbp1b ng pg rs vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1c ng pg rs vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1d ng pg rs vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbr1 vf VSSA rr1 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode string, gate on VSSA
xbr2 rr1 VSSA rr2 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr3 rr2 VSSA rr3 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr4 rr3 VSSA rr4 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr5 rr4 VSSA rr5 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr6 rr5 VSSA rr6 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr7 rr6 VSSA rr7 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr8 rr7 VSSA rr8 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr9 rr8 VSSA rr9 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr10 rr9 VSSA rr10 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr11 rr10 VSSA rr11 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr12 rr11 VSSA rr12 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr13 rr12 VSSA rr13 vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbr14 rr13 VSSA rs vf sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn0 ng ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of every reference copy
xbn1 pg ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* A leaking pfet and the MIM hold sx high while the reference is off, so xsu0 pulls pg
* down. Once ng is up, xsu2 holds sx at VSSA and the branch draws only the leakage.
xsuc sx vf sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsu0 pg sx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu1 sx vf vf vf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, its leakage beats xsu2's at ng = 0
xsu2 sx ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbn0

* control branch, capped at six reference units
* vco_curve, schematic: top 1.18 and 0.92 MHz at 0 and 70 C at tt, 1.06 to 0.79 MHz at ss_cold
* and 1.30 to 1.02 MHz at ff_hot. Four units gave 0.54 MHz at 70 C at tt, which
* squeezed K_vco near the 70 C lock to a tenth of its 0 C value.
xc0p bp bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet of the ring
xc0n bp VCTRL cs VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, so f is exponential in VCTRL
xcla cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbn0, the ceiling
xclb cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclc cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcld cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcle cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclf cs ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p bn bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xc0p
xc1n bn bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet of the ring

* start-up boost
* det compares a copy of the control branch with half a reference unit. While the ring runs below
* about a twelfth of its top current, det stays low and four reference units charge VCTRL beside
* the integrator, near 20 mV/us into its 1.2 pF, which cuts the slew from the supply ramp by about
* 150 us. Near lock det sits at vf, so the switch leaks nothing into VCTRL that would move the
* lock, and the branch draws only the half unit.
* xsbk holds the boost off while sx is high, because the reference's start-up kick pulls pg to
* VSSA and four units would then throw VCTRL to the top of the ring's range.
xsbp det bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xc0p
xsbn1 det ng sbm VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series for half
xsbn2 sbm ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsba sba pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xbp0
xsbb sba pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbc sba pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbd sba pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbk sbk sx sba vf sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs VCTRL det sbk vf sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 for low leakage when off

* ring
* The first stage takes CLKOUT, so the loop closes through the restoring stage. Three starved
* stages closed on r3 have a stable balanced state at every VCTRL: each stage's current source
* degenerates its switch, so near the ring's frequency a stage's gain falls below one. The
* restoring stage's hysteresis leaves the loop no such state, and the ring starts from any
* operating point under mismatch.
xr1sp r1a bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xc0p
xr1p r1 CLKOUT r1a vf sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5: with the six-unit cap, the node load sets the top frequency; pfet twice as wide
xr1n r1 CLKOUT r1b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1sn r1b bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xc1n
xr2sp r2a bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p r2 r1 r2a vf sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n r2 r1 r2b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2sn r2b bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3sp r3a bp vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3p r3 r2 r3a vf sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3n r3 r2 r3b VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3sn r3b bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restoring stage
* Each driver is starved on one side only, so it trips where its unstarved device falls below
* the starving current: gp falls late and rises early, gn rises late and falls early. The
* output devices therefore never conduct together, and the two thresholds give the hysteresis.
* Both drivers take four reference units, so the thresholds stay apart at any ring current.
* One unit slewed gp and gn too slowly above 0.8 MHz on ss at 0 C, and CLKOUT stopped short
* of the rails.
xgpp gp r3 vf vf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpn gp r3 gpb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgpsa gpb ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbn0, limits the crowbar current
xgpsb gpb ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpsc gpb ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpsd gpb ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnsa gna pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xbp0, limits the crowbar current
xgnsb gna pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnsc gna pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnsd gna pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnp gn r3 gna vf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnn gn r3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop CLKOUT gp vf vf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about 18 fF of pin, wire and jt_phases
xon CLKOUT gn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, holds CLKOUT while both output devices are off
xk1p kb CLKOUT vf vf sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: little crowbar on the fast output edges, 3.5 fF on CLKOUT
xk1n kb CLKOUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2sp ka pg vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xbp0, weak against the output devices
xk2p CLKOUT kb ka vf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n CLKOUT kb kc VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2sn kc ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xbn0

* wire loads
cw1 r1 VSSA 1.5f
cw2 r2 VSSA 1.5f
cw3 r3 VSSA 1.5f
cwbp bp VSSA 2f
cwbn bn VSSA 2f
cwpg pg VSSA 2f
cwng ng VSSA 2f
cwgp gp VSSA 1f
cwgn gn VSSA 1f
cwkb kb VSSA 0.5f
cwdet det VSSA 1f
.ends
