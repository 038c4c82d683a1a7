ring frequency of jt_vco against VCTRL at 0, 30 and 70 C, with its restoring stage's hysteresis and supply current

* each copy has its own supply through 10 ohm, VCTRL through 10 kohm, and the FPTAT pin, wire and jt_phases as load
* jt_phases loads share one supply so that each copy's current is jt_vco's own
vload sl 0 {vdd}
rload sl al 10

vs0 s0 0 {vdd}
rs0 s0 a0 10
vc0 cs0 0 0.4
rc0 cs0 c0 10k
xvco0 a0 0 c0 k0 jt_vco
cpin0 k0 0 10f
cw0 k0 0 4f
xphases0 al 0 k0 p1_0 p2_0 jt_phases

vs1 s1 0 {vdd}
rs1 s1 a1 10
vc1 cs1 0 0.425
rc1 cs1 c1 10k
xvco1 a1 0 c1 k1 jt_vco
cpin1 k1 0 10f
cw1 k1 0 4f
xphases1 al 0 k1 p1_1 p2_1 jt_phases

vs2 s2 0 {vdd}
rs2 s2 a2 10
vc2 cs2 0 0.45
rc2 cs2 c2 10k
xvco2 a2 0 c2 k2 jt_vco
cpin2 k2 0 10f
cw2 k2 0 4f
xphases2 al 0 k2 p1_2 p2_2 jt_phases

vs3 s3 0 {vdd}
rs3 s3 a3 10
vc3 cs3 0 0.475
rc3 cs3 c3 10k
xvco3 a3 0 c3 k3 jt_vco
cpin3 k3 0 10f
cw3 k3 0 4f
xphases3 al 0 k3 p1_3 p2_3 jt_phases

vs4 s4 0 {vdd}
rs4 s4 a4 10
vc4 cs4 0 0.5
rc4 cs4 c4 10k
xvco4 a4 0 c4 k4 jt_vco
cpin4 k4 0 10f
cw4 k4 0 4f
xphases4 al 0 k4 p1_4 p2_4 jt_phases

vs5 s5 0 {vdd}
rs5 s5 a5 10
vc5 cs5 0 0.525
rc5 cs5 c5 10k
xvco5 a5 0 c5 k5 jt_vco
cpin5 k5 0 10f
cw5 k5 0 4f
xphases5 al 0 k5 p1_5 p2_5 jt_phases

vs6 s6 0 {vdd}
rs6 s6 a6 10
vc6 cs6 0 0.55
rc6 cs6 c6 10k
xvco6 a6 0 c6 k6 jt_vco
cpin6 k6 0 10f
cw6 k6 0 4f
xphases6 al 0 k6 p1_6 p2_6 jt_phases

vs7 s7 0 {vdd}
rs7 s7 a7 10
vc7 cs7 0 {vdd}
rc7 cs7 c7 10k
xvco7 a7 0 c7 k7 jt_vco
cpin7 k7 0 10f
cw7 k7 0 4f
xphases7 al 0 k7 p1_7 p2_7 jt_phases

* a DC operating point holds the ring at its balanced state, so each run starts with one ring node released from 0 V
.ic v(xvco0.r1)=0
.ic v(xvco1.r1)=0
.ic v(xvco2.r1)=0
.ic v(xvco3.r1)=0
.ic v(xvco4.r1)=0
.ic v(xvco5.r1)=0
.ic v(xvco6.r1)=0
.ic v(xvco7.r1)=0

.option method=gear reltol=1e-3
.save v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) v(xvco0.r3) v(xvco1.r3) v(xvco2.r3) v(xvco3.r3) v(xvco4.r3) v(xvco5.r3) v(xvco6.r3) v(xvco7.r3)

.control
set grid = ( 0p400 0p425 0p450 0p475 0p500 0p525 0p550 )
let vgrid = vector(7)
let vgrid[0] = 0.4
let vgrid[1] = 0.425
let vgrid[2] = 0.45
let vgrid[3] = 0.475
let vgrid[4] = 0.5
let vgrid[5] = 0.525
let vgrid[6] = 0.55
let ftop = 0
let fv = vector(8)
let iv = vector(8)

* 0 C
option temp=0
tran 5n 20u 0 10n

* mean period of CLKOUT over the rising edges after 4 us
let n = 0
while n le 7
let x = v(k{$&n})
let len = length(x)
let a = x[1,len-1]
let b = x[0,len-2]
let ta = time[1,len-1]
let tb = time[0,len-2]
let rise = (a gt 0.9) * (b le 0.9) * (ta gt 4u)
let tc = tb + (0.9 - b) * (ta - tb) / (a - b + 1e-12)
let count = mean(rise) * length(rise)
let first = vecmin(tc * rise + (1 - rise))
let last = vecmax(tc * rise)
let fv[n] = 0
if count gt 1.5
let fv[n] = (count - 1) / (last - first) / 1e6
end
meas tran iavg avg i(vs{$&n}) from=4u to=20u
let iv[n] = -iavg * 1e9
let n = n + 1
end

let f_0c_v0p400_mhz = fv[0]
let f_0c_v0p425_mhz = fv[1]
let f_0c_v0p450_mhz = fv[2]
let f_0c_v0p475_mhz = fv[3]
let f_0c_v0p500_mhz = fv[4]
let f_0c_v0p525_mhz = fv[5]
let f_0c_v0p550_mhz = fv[6]
print f_0c_v0p400_mhz f_0c_v0p425_mhz f_0c_v0p450_mhz f_0c_v0p475_mhz f_0c_v0p500_mhz f_0c_v0p525_mhz f_0c_v0p550_mhz
if fv[7] gt ftop
let ftop = fv[7]
end

* VCTRL and slope at 0.33 MHz, interpolated in log frequency
let target = 0.33
let vlock = 0
let kvco = 0
let hit = -1
let n = 0
while n lt 6
if fv[n] gt 0
if fv[n] le target
if fv[n+1] gt target
let hit = n
end
end
end
let n = n + 1
end
if hit ge 0
let lo = fv[hit]
let hi = fv[hit+1]
let step = vgrid[hit+1] - vgrid[hit]
let frac = ln(target / lo) / ln(hi / lo)
let vlock = vgrid[hit] + frac * step
let kvco = target * ln(hi / lo) / step
end
let vctrl_lock_0_v = vlock
let kvco_0_mhz_per_v = kvco
print vctrl_lock_0_v kvco_0_mhz_per_v

* 30 C
option temp=30
tran 5n 20u 0 10n

* mean period of CLKOUT over the rising edges after 4 us
let n = 0
while n le 7
let x = v(k{$&n})
let len = length(x)
let a = x[1,len-1]
let b = x[0,len-2]
let ta = time[1,len-1]
let tb = time[0,len-2]
let rise = (a gt 0.9) * (b le 0.9) * (ta gt 4u)
let tc = tb + (0.9 - b) * (ta - tb) / (a - b + 1e-12)
let count = mean(rise) * length(rise)
let first = vecmin(tc * rise + (1 - rise))
let last = vecmax(tc * rise)
let fv[n] = 0
if count gt 1.5
let fv[n] = (count - 1) / (last - first) / 1e6
end
meas tran iavg avg i(vs{$&n}) from=4u to=20u
let iv[n] = -iavg * 1e9
let n = n + 1
end

let f_30c_v0p400_mhz = fv[0]
let f_30c_v0p425_mhz = fv[1]
let f_30c_v0p450_mhz = fv[2]
let f_30c_v0p475_mhz = fv[3]
let f_30c_v0p500_mhz = fv[4]
let f_30c_v0p525_mhz = fv[5]
let f_30c_v0p550_mhz = fv[6]
print f_30c_v0p400_mhz f_30c_v0p425_mhz f_30c_v0p450_mhz f_30c_v0p475_mhz f_30c_v0p500_mhz f_30c_v0p525_mhz f_30c_v0p550_mhz
if fv[7] gt ftop
let ftop = fv[7]
end

* VCTRL and slope at 0.36 MHz, interpolated in log frequency
let target = 0.36
let vlock = 0
let kvco = 0
let hit = -1
let n = 0
while n lt 6
if fv[n] gt 0
if fv[n] le target
if fv[n+1] gt target
let hit = n
end
end
end
let n = n + 1
end
if hit ge 0
let lo = fv[hit]
let hi = fv[hit+1]
let step = vgrid[hit+1] - vgrid[hit]
let frac = ln(target / lo) / ln(hi / lo)
let vlock = vgrid[hit] + frac * step
let kvco = target * ln(hi / lo) / step
end
let vctrl_lock_30_v = vlock
let kvco_30_mhz_per_v = kvco
print vctrl_lock_30_v kvco_30_mhz_per_v

* supply current at the lock frequency, and the restoring stage's thresholds read on the ring node
let idd_na = 0
let hysteresis_mv = 0
if hit ge 0
let idd_na = iv[hit] + frac * (iv[hit+1] - iv[hit])
let h = hit + 1
meas tran vhigh find v(xvco{$&h}.r3) when v(k{$&h})=0.9 rise=2
meas tran vlow find v(xvco{$&h}.r3) when v(k{$&h})=0.9 fall=2
let hysteresis_mv = (vhigh - vlow) * 1000
end
print idd_na hysteresis_mv

* 70 C
option temp=70
tran 5n 20u 0 10n

* mean period of CLKOUT over the rising edges after 4 us
let n = 0
while n le 7
let x = v(k{$&n})
let len = length(x)
let a = x[1,len-1]
let b = x[0,len-2]
let ta = time[1,len-1]
let tb = time[0,len-2]
let rise = (a gt 0.9) * (b le 0.9) * (ta gt 4u)
let tc = tb + (0.9 - b) * (ta - tb) / (a - b + 1e-12)
let count = mean(rise) * length(rise)
let first = vecmin(tc * rise + (1 - rise))
let last = vecmax(tc * rise)
let fv[n] = 0
if count gt 1.5
let fv[n] = (count - 1) / (last - first) / 1e6
end
meas tran iavg avg i(vs{$&n}) from=4u to=20u
let iv[n] = -iavg * 1e9
let n = n + 1
end

let f_70c_v0p400_mhz = fv[0]
let f_70c_v0p425_mhz = fv[1]
let f_70c_v0p450_mhz = fv[2]
let f_70c_v0p475_mhz = fv[3]
let f_70c_v0p500_mhz = fv[4]
let f_70c_v0p525_mhz = fv[5]
let f_70c_v0p550_mhz = fv[6]
print f_70c_v0p400_mhz f_70c_v0p425_mhz f_70c_v0p450_mhz f_70c_v0p475_mhz f_70c_v0p500_mhz f_70c_v0p525_mhz f_70c_v0p550_mhz
if fv[7] gt ftop
let ftop = fv[7]
end

* VCTRL and slope at 0.42 MHz, interpolated in log frequency
let target = 0.42
let vlock = 0
let kvco = 0
let hit = -1
let n = 0
while n lt 6
if fv[n] gt 0
if fv[n] le target
if fv[n+1] gt target
let hit = n
end
end
end
let n = n + 1
end
if hit ge 0
let lo = fv[hit]
let hi = fv[hit+1]
let step = vgrid[hit+1] - vgrid[hit]
let frac = ln(target / lo) / ln(hi / lo)
let vlock = vgrid[hit] + frac * step
let kvco = target * ln(hi / lo) / step
end
let vctrl_lock_70_v = vlock
let kvco_70_mhz_per_v = kvco
print vctrl_lock_70_v kvco_70_mhz_per_v

let f_top_mhz = ftop
print f_top_mhz
.endc
.end
