start-up of the loop from a 10 us supply ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
vrefstep refstep 0 0
.include loop_fixture.sp
.option method=gear reltol=1e-3
.save v(fptat) v(vdda) v(xdut.vctrl)
.control
tran 20n 330u uic
wrdata startup.data v(fptat)

* first ring edge, and VCTRL's first arrival within 2 % of its mean over the last 40 us
let vmid = v(vdda)[length(v(vdda)) - 1] / 2
meas tran ring_start when v(fptat)=$&vmid rise=1
meas tran vctrl_final avg v(xdut.vctrl) from=290u to=330u
let vctrl_near = 0.98 * vctrl_final
meas tran vctrl_reach when v(xdut.vctrl)=$&vctrl_near rise=1
let ring_start_us = ring_start * 1e6
let vctrl_lock_us = vctrl_reach * 1e6
print ring_start_us vctrl_lock_us
.endc
