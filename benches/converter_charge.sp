converter charge per period over C1 Vref at 0.34, 0.37 and 0.42 MHz, 0, 30 and 70 C
.option method=gear reltol=1e-5

* one converter with its loads, phases at the given period
* PHI1F starts high so that the operating point already carries the preload, which the bench
* draws from C1TOP until PHI1F falls. The regulator then starts near its final current, and X
* has risen by half a dip when the first packet is drawn, as in the settled state. The preload
* is C1 Vref f, with C1 in fF on node c1size and 6.4 fF for the wire and the switch junctions.
.subckt fixture vref c1size period=2.7u
.param gap=20n
vsupply vsup 0 {vdd}
rsupply vsup vdda 10
vphase1 p1 0 pulse({vdd} 0 {period/2-gap} 1n 1n {period/2+gap-1n} {period})
rphase1 p1 phi1f 200
vphase2 p2 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-gap-1n} {period})
rphase2 p2 phi2f 200
xc1 c1top 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
cwire c1top 0 6f
vpreload preload 0 pwl(0 1 {period/2-gap-20n} 1 {period/2-gap-10n} 0)
bpreload c1top 0 i = 0.6e-15 * (v(c1size) + 6.4) / period * v(preload)
ibias ibias 0 28n
vammeter iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcontrol vctrl 0 0.5
xdut vdda 0 vref phi1f phi2f c1top ibias iout vctrl jt_converter
.ends

vreference vrefsource 0 0.6
rreference vrefsource vref 10k
xf034 vref c1size fixture period={1/0.34e6}
xf037 vref c1size fixture period={1/0.37e6}
xf042 vref c1size fixture period={1/0.42e6}

* C1 from the slope of a second unit driven by a ramp
vramp ramp 0 pwl(0 0 1u 0.6)
xc1copy ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
vc1size c1size 0 125

.control
save v(xf034.xdut.x) v(xf037.xdut.x) v(xf042.xdut.x) v(xf034.xdut.ms) v(xf034.xdut.sl) v(xf034.xdut.sela) v(xf034.xdut.selb) v(xf034.vdda) i(v.xf034.vammeter) i(v.xf037.vammeter) i(v.xf042.vammeter) i(v.xf037.vsupply) i(vramp)
let q = vector(9)
let dip = vector(9)
let mid = vector(12)
let idd_na = 0
let k = 0

* C1 of the corner for the preload
tran 10n 1u
meas tran iramp avg i(vramp) from=0.2u to=0.8u
let c1_ff = -iramp / 0.6e6 * 1e15
alter @vc1size[dc] = $&c1_ff

foreach t 0 30 70
  option temp=$t
  tran 10n 100.2u
  meas tran iramp avg i(vramp) from=0.2u to=0.8u
  let qunit = -iramp / 0.6e6 * 0.6

  * settle for 20 to 25 periods, then average the whole periods up to 100 us
  * q counts the wire and the switch junctions on C1TOP too, so it sits about 5 % above 1.
  meas tran i034 avg i(v.xf034.vammeter) from=58.8235u to=100u
  meas tran i037 avg i(v.xf037.vammeter) from=59.4595u to=100u
  meas tran i042 avg i(v.xf042.vammeter) from=59.5238u to=100u
  let q[k] = i034 / 0.34e6 / qunit
  let q[k + 1] = i037 / 0.37e6 / qunit
  let q[k + 2] = i042 / 0.42e6 / qunit

  meas tran dip034 pp v(xf034.xdut.x) from=90u to=100u
  meas tran dip037 pp v(xf037.xdut.x) from=90u to=100u
  meas tran dip042 pp v(xf042.xdut.x) from=90u to=100u
  let dip[k] = dip034
  let dip[k + 1] = dip037
  let dip[k + 2] = dip042

  * exchange toggle's share of time between a quarter and three quarters of the supply, at 0.34 MHz
  let tw = time[1,length(time)-1] - time[0,length(time)-2]
  let inwin = time[0,length(time)-2] ge 60u
  let span = mean(tw * inwin) * length(tw)
  let rail = vecmax(v(xf034.vdda))
  let j = 0
  foreach node ms sl sela selb
    let y = v(xf034.xdut.$node)
    let y = y[0,length(y)-2]
    let between = (y gt rail/4) * (y lt 3*rail/4)
    let mid[k/3*4 + j] = 100 * mean(tw * inwin * between) * length(tw) / span
    let j = j + 1
  end

  * idd_na includes the 20 nA that jt_ptat sinks through the IBIAS diode
  if $t = 30
    meas tran isupply avg i(v.xf037.vsupply) from=59.4595u to=100u
    let idd_na[0] = -isupply * 1e9
  end
  let k = k + 3
end

* vectors made inside the loop belong to one run's plot, so the figures are named here
let q_034_0 = q[0]
let q_037_0 = q[1]
let q_042_0 = q[2]
let q_034_30 = q[3]
let q_037_30 = q[4]
let q_042_30 = q[5]
let q_034_70 = q[6]
let q_037_70 = q[7]
let q_042_70 = q[8]
let toggle_mid_pct = vecmax(mid)
let q_drift_pct = 100 * (vecmax(q) - vecmin(q)) / mean(q)
let dip_mv = 1e3 * vecmax(dip)
print q_034_0 q_037_0 q_042_0 q_034_30 q_037_30 q_042_30 q_034_70 q_037_70 q_042_70
print q_drift_pct dip_mv idd_na toggle_mid_pct
.endc
.end
