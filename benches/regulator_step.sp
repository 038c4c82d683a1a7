converter regulator, step of the phases from 0.34 to 0.42 MHz
.option method=gear reltol=1e-5
.param gap=20n
.param period1={1/0.34e6}
.param period2={1/0.42e6}
.param tstep={24*period1}

vsupply vsup 0 {vdd}
rsupply vsup vdda 10
vreference vrefsource 0 0.6
rreference vrefsource vref 10k

* phases at 0.34 MHz, handed over to 0.42 MHz in the gap before a PHI1F pulse
vslow1 slow1 0 pulse({vdd} 0 {period1/2-gap} 1n 1n {period1/2+gap-1n} {period1})
vslow2 slow2 0 pulse(0 {vdd} {period1/2} 1n 1n {period1/2-gap-1n} {period1})
vfast1 fast1 0 pulse(0 {vdd} {tstep} 1n 1n {period2/2-gap-1n} {period2})
vfast2 fast2 0 pulse(0 {vdd} {tstep+period2/2} 1n 1n {period2/2-gap-1n} {period2})
bphase1 p1 0 v = time < tstep - gap/2 ? v(slow1) : v(fast1)
bphase2 p2 0 v = time < tstep - gap/2 ? v(slow2) : v(fast2)
rphase1 p1 phi1f 200
rphase2 p2 phi2f 200

* loads and preload as in converter_charge
xc1 c1top 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
cwire c1top 0 6f
vpreload preload 0 pwl(0 1 {period1/2-gap-20n} 1 {period1/2-gap-10n} 0)
bpreload c1top 0 i = 0.6e-15 * (v(c1size) + 6.4) / period1 * v(preload)
vramp ramp 0 pwl(0 0 1u 0.6)
xc1copy ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
vc1size c1size 0 125
ibias ibias 0 28n
vammeter iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcontrol vctrl 0 0.5
xdut vdda 0 vref phi1f phi2f c1top ibias iout vctrl jt_converter

* X is sampled 2 ns before each PHI1F pulse ends, where the packet is taken. With x_final the
* mean of the last ten samples and x_min the lowest sample after the step, overshoot_pct is the
* highest later sample above x_final over (x_final - x_min), or zero when none lies above.
* The IOUT current is averaged over each period, from one PHI1F rise to the next. With i_final
* the mean of the last ten periods and i_start the mean of the last five before the step,
* iout_overshoot_pct is the highest period after the step above i_final over (i_final - i_start),
* and iout_settle_us is the time from the step to the end of the last period that lies more than
* 1 % from i_final.
.control
save v(xdut.x) i(vramp) i(vammeter)
tran 10n 1u
meas tran iramp avg i(vramp) from=0.2u to=0.8u
let c1_ff = -iramp / 0.6e6 * 1e15
alter @vc1size[dc] = $&c1_ff

* 168 periods after the step, so that the final values come after X's slow return to VREF
tran 10n 470.6u
let before = 24
let after = 168
let x = vector(before + after)
let k = 0
while k < before
  let ts = (k + 0.5) * 2.941176e-6 - 22e-9
  meas tran sample find v(xdut.x) at=$&ts
  let x[k] = sample
  let k = k + 1
end
while k < before + after
  let ts = 70.58824e-6 + (k - before + 0.5) * 2.380952e-6 - 22e-9
  meas tran sample find v(xdut.x) at=$&ts
  let x[k] = sample
  let k = k + 1
end

let x_final = mean(x[before + after - 10, before + after - 1])
let x_min = vecmin(x[before, before + after - 1])
let k = before
while x[k] > x_min
  let k = k + 1
end
let x_peak = vecmax(x[k, before + after - 1])
let overshoot_pct = 100 * (x_peak - x_final) / (x_final - x_min)
if overshoot_pct < 0
  let overshoot_pct = 0
end
print overshoot_pct

let iavg = vector(before + after)
let k = 0
while k < before
  let t1 = k * 2.941176e-6
  let t2 = t1 + 2.941176e-6
  meas tran period_avg avg i(vammeter) from=$&t1 to=$&t2
  let iavg[k] = period_avg
  let k = k + 1
end
while k < before + after
  let t1 = 70.58824e-6 + (k - before) * 2.380952e-6
  let t2 = t1 + 2.380952e-6
  meas tran period_avg avg i(vammeter) from=$&t1 to=$&t2
  let iavg[k] = period_avg
  let k = k + 1
end

let i_final = mean(iavg[before + after - 10, before + after - 1])
let i_start = mean(iavg[before - 5, before - 1])
let i_peak = vecmax(iavg[before, before + after - 1])
let iout_overshoot_pct = 100 * (i_peak - i_final) / (i_final - i_start)
if iout_overshoot_pct < 0
  let iout_overshoot_pct = 0
end
let k = before + after - 1
while abs(iavg[k] - i_final) <= 0.01 * abs(i_final)
  let k = k - 1
end
let iout_settle_us = (k - before + 1) * 2.380952
print iout_overshoot_pct iout_settle_us
.endc
.end
