.subckt jewel_therm VDDA VSSA VREF FREF FPTAT
xreference VDDA VSSA FREF PHI1R PHI2R jt_phases
xptat VDDP VSSA PHI1R PHI2R IPTAT IBIAS C1TOP jt_ptat
xintegrator VDDA VSSA IPTAT IOUT VCTRL jt_integrator
xvco VDDA VSSA VCTRL FPTAT jt_vco
xfeedback VDDA VSSA FPTAT PHI1F PHI2F jt_phases
xconverter VDDA VSSA VREF PHI1F PHI2F C1TOP IBIAS IOUT VCTRL jt_converter

* jt_ptat's supply filter
* jt_ptat rectifies 100 mVpp of 12.5 MHz ripple on its rail into about 0.2 % more I_PTAT at
* ff_hot, which the ring's own wander hid until jt_vco got its filter. Its 76 nA drops about 15 mV.
xpfr VDDA VDDP VSSA sky130_fd_pr__res_high_po_0p35 l=35 $ about 0.2 Mohm, with xpfc a 0.8 us pole
xpfc VDDP VSSA sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF

* wire loads between blocks
cw1 PHI1R VSSA 4f
cw2 PHI2R VSSA 4f
cw3 IPTAT VSSA 3f
cw4 IBIAS VSSA 3f
cw5 C1TOP VSSA 6f
cw6 IOUT VSSA 3f
cw7 VCTRL VSSA 2f
cw8 FPTAT VSSA 4f
cw9 PHI1F VSSA 4f
cw10 PHI2F VSSA 4f
.ends
