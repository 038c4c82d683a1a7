junction leakage of the loop's integrating nodes at 70 C
* Each node sits at its lock voltage, held through the instance, and the junction currents of the
* devices on it are read from the kit's BSIM4 cards (ibd, ibs) at 70 C at every corner. Each
* figure is the net current that the junctions draw from the node, in percent of the current that
* the node carries: C2 f_ref V_R on r, I_PTAT/7 on VCTRL, and the packet current k C2 f_ref V_R on X.
* The solver's gmin sits across every junction and enters ibd and ibs as gmin times the junction
* voltage, as much as the leakage itself on the small devices at the default 1e-12 S, so it is
* set far below.
.option gmin=1e-18
.param vr_estimate={1.19*8.617333e-5*343.15*log(5)} vctrl_lock=0.52

vsupply vsup 0 {vdd}
rsupply vsup vdda 10

* jt_ptat, r loaded by the switched C2's resistance 1/(C2 f_ref), set once C2 is measured, so
* that the core settles at its own V_R and drain voltages
xptat vdda 0 phi1r phi2r iptat ibias c1top jt_ptat
vphi1r phi1r 0 0
vphi2r phi2r 0 {vdd}
rr xptat.r 0 2e6
xloadp iptat iptat vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch c1top 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.nodeset v(xptat.a)=0.33 v(xptat.vcn)=0.55 v(xptat.vcp)={vdd - 0.95} v(xptat.b)={vdd - 1.0} v(xptat.x)=0

* jt_integrator and jt_vco on VCTRL held at lock, currents at the loop's balance
* VCTRL locks near 0.52 V (tt, 27 C); every junction on it is saturated from about 0.15 V.
iptat iptatin 0 {4*0.125e-12*1e6*vr_estimate}
iout vdda ioutin {8/7*4*0.125e-12*1e6*vr_estimate}
xintegrator vdda 0 iptatin ioutin vctrl jt_integrator
xvco vdda 0 vctrl clk jt_vco
cclk clk 0 14f
vctrl vctrl 0 {vctrl_lock}

* jt_converter with X held at VREF, C1 on VSSA through its second switch
vref vref 0 0.6
vphi1f phi1f 0 0
vphi2f phi2f 0 {vdd}
xc1 c1f 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
ibias ibiasf 0 28n
xconverter vdda 0 vref phi1f phi2f c1f ibiasf ioutf vctrl jt_converter
xoutload ioutf ioutf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vx xconverter.x 0 0.6

* C2 of the corner from a ramp on four units
vramp ramp 0 pwl(0 0 1u 0.6)
xc2n ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2e ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2s ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xc2w ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

.control
set numdgt=6
tran 10n 1u
meas tran iramp avg i(vramp) from=0.2u to=0.8u
let c2 = -iramp/0.6e6
set c2 = "$&c2"
let fref = 1e6

* leakage at 70 C
option temp=70
let rval = 1/($c2*fref)
set rval = "$&rval"
alter rr = $rval
op
let i_r = v(xptat.r)/$rval
let vr_mv = v(xptat.r)*1e3
let i_vctrl = i_r/7
let i_x = 8/7*i_r

* nfet junctions draw from the node, pfet ones in the VDDA well feed it
let leak_r_pa = -1e12*(@m.xptat.xm2a.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2b.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2c.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2d.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2e.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2f.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2g.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2h.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2i.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2j.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm2x.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xs1.msky130_fd_pr__nfet_01v8[ibd])
let leak_d1_pa = -1e12*(@m.xptat.xm1a.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm1b.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xd1a.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xd1a.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xd1b.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xd1b.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xd1c.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xd1c.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xd1d.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xd1d.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xm1x.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm1x.msky130_fd_pr__nfet_01v8[ibs] + @m.xptat.xn3.msky130_fd_pr__nfet_01v8[ibs])
let leak_d2_pa = -1e12*(@m.xptat.xm2a.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2b.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2c.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2d.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2e.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2f.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2g.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2h.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2i.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2j.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xm2x.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xn4.msky130_fd_pr__nfet_01v8[ibs])
let leak_f1_pa = -1e12*(@m.xptat.xc1a.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xc1b.msky130_fd_pr__nfet_01v8[ibd] + @m.xptat.xc1c.msky130_fd_pr__nfet_01v8[ibs])
let leak_iptat_pa = -1e12*(@m.xptat.xc1c.msky130_fd_pr__nfet_01v8[ibd] - @m.xintegrator.xpc1.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc2.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc3.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc4.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc5.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc6.msky130_fd_pr__pfet_01v8[ibd] - @m.xintegrator.xpc7.msky130_fd_pr__pfet_01v8[ibd])
let leak_vctrl_pa = -1e12*(@m.xintegrator.xnoc1.msky130_fd_pr__nfet_01v8[ibd] - @m.xintegrator.xpoc.msky130_fd_pr__pfet_01v8[ibd] - @m.xvco.xsbs.msky130_fd_pr__pfet_01v8[ibd])
let leak_x_pa = -1e12*(@m.xconverter.xs1.msky130_fd_pr__nfet_01v8[ibs] - @m.xconverter.xpc.msky130_fd_pr__pfet_01v8[ibd])
let leak_r_pct = 1e-12*leak_r_pa/i_r*100
let leak_d2_d1_pct = 1e-12*(leak_d2_pa - leak_d1_pa)/i_r*100
let leak_f1_pct = 1e-12*leak_f1_pa/i_r*100
let leak_iptat_pct = 1e-12*leak_iptat_pa/i_r*100
let leak_vctrl_pct = 1e-12*leak_vctrl_pa/i_vctrl*100
let leak_x_pct = 1e-12*leak_x_pa/i_x*100

* the boost switch's channel, off with its gate at VDDA
let sbs_off_pa = 1e12*@m.xvco.xsbs.msky130_fd_pr__pfet_01v8[id]
let det_v = v(xvco.det)
let i_r_na = i_r*1e9
print i_r_na vr_mv det_v sbs_off_pa
print leak_r_pa leak_d1_pa leak_d2_pa leak_f1_pa leak_iptat_pa leak_vctrl_pa leak_x_pa
print leak_r_pct leak_d2_d1_pct leak_f1_pct leak_iptat_pct leak_vctrl_pct leak_x_pct
.endc
.end
