jt_phases non-overlap gap and supply current at 1 MHz and 0.5 MHz
.option method=gear reltol=1e-3

* supplies through 10 ohm, one ammeter each
vsupply vsup 0 {vdd}
rsupply vsup vdda 10
vmfast vdda sfast 0
vmslow vdda sslow 0

* clocks through 200 ohm with 1 ns edges
vfast cfast 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
rfast cfast clkfast 200
vslow cslow 0 pulse(0 {vdd} 0.2u 1n 1n 999n 2u)
rslow cslow clkslow 200

xfast sfast 0 clkfast p1fast p2fast jt_phases
xslow sslow 0 clkslow p1slow p2slow jt_phases

* loads: the C2 switch pair of jt_ptat on each phase, with wire
xs1f p1top p1fast rnode 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2f p1top p2fast 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2f p1top 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
vrnode rnode 0 0.05
cwf1 p1fast 0 4f
cwf2 p2fast 0 4f
xs1s p2top p1slow xnode 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2s p2top p2slow 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1s p2top 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
vxnode xnode 0 0.6
cws1 p1slow 0 4f
cws2 p2slow 0 4f

.control
save v(p1fast) v(p2fast) v(p1slow) v(p2slow) i(vmfast) i(vmslow) v(vsup)
tran 0.1n 6.2u
let lo = 0.1 * v(vsup)
meas tran lo_v avg lo from=1u to=6u
* gaps at 10 % of the supply, where the switches are off
meas tran f1a when v(p1fast)=lo_v fall=3
meas tran r2a when v(p2fast)=lo_v rise=1 td=$&f1a
meas tran f2a when v(p2fast)=lo_v fall=3
meas tran r1a when v(p1fast)=lo_v rise=1 td=$&f2a
meas tran f1b when v(p1slow)=lo_v fall=2
meas tran r2b when v(p2slow)=lo_v rise=1 td=$&f1b
meas tran f2b when v(p2slow)=lo_v fall=2
meas tran r1b when v(p1slow)=lo_v rise=1 td=$&f2b
meas tran ifast avg i(vmfast) from=2.2u to=6.2u
meas tran islow avg i(vmslow) from=2.2u to=6.2u
let g12_fast = (r2a - f1a) * 1e9
let g21_fast = (r1a - f2a) * 1e9
let g12_slow = (r2b - f1b) * 1e9
let g21_slow = (r1b - f2b) * 1e9
let gap_1mhz_ns = min(g12_fast, g21_fast)
let gap_500k_ns = min(g12_slow, g21_slow)
let gap_min_ns = min(gap_1mhz_ns, gap_500k_ns)
let gap_max_ns = max(max(g12_fast, g21_fast), max(g12_slow, g21_slow))
let idd_1mhz_na = ifast * 1e9
let idd_500k_na = islow * 1e9
print gap_1mhz_ns gap_500k_ns gap_min_ns gap_max_ns idd_1mhz_na idd_500k_na
.endc
.end
