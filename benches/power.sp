power fixture, the top level wired as in jewel_therm with an ammeter in each block's supply
rsupply vsup vdda 10
vreference vrefsource refstep 0.6
rreference vrefsource vref 10k
vclock fclock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock fclock fref 200
cpin fptat 0 10f

vmreference vdda s1 0
vmptat vdda s2 0
vmintegrator vdda s3 0
vmvco vdda s4 0
vmfeedback vdda s5 0
vmconverter vdda s6 0
xreference s1 0 fref phi1r phi2r jt_phases
xpfr s2 s2p 0 sky130_fd_pr__res_high_po_0p35 l=35
xpfc s2p 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xptat s2p 0 phi1r phi2r iptat ibias c1top jt_ptat
xintegrator s3 0 iptat iout vctrl jt_integrator
xvco s4 0 vctrl fptat jt_vco
xfeedback s5 0 fptat phi1f phi2f jt_phases
xconverter s6 0 vref phi1f phi2f c1top ibias iout vctrl jt_converter

* wire loads as in jewel_therm
cw1 phi1r 0 4f
cw2 phi2r 0 4f
cw3 iptat 0 3f
cw4 ibias 0 3f
cw5 c1top 0 6f
cw6 iout 0 3f
cw7 vctrl 0 2f
cw8 fptat 0 4f
cw9 phi1f 0 4f
cw10 phi2f 0 4f
