ring frequency of jt_vco against VCTRL at 0, 30 and 70 C, with its restoring stage's hysteresis and supply current

* supply through 10 ohm, VCTRL through 10 kohm, and the FPTAT pin, wire and jt_phases as load
* jt_phases has its own supply, so that i(vs) is jt_vco's current alone
vs s 0 {vdd}
rs s a 10
vl sl 0 {vdd}
rl sl al 10
vc cs 0 0.5
rc cs c 10k
xvco a 0 c k jt_vco
cpin k 0 10f
cw k 0 4f
xphases al 0 k p1 p2 jt_phases

* Every run releases ring node xvco.r1 from 0 V, so that the ring runs from the first
* nanoseconds rather than growing out of its operating point.
.ic v(xvco.r1)=0

.option method=gear reltol=1e-3 noinit
.save v(k) v(xvco.r3) i(vs)

.control
let vtop = @vs[dc]
let vmid = vtop / 2
compose vgrid values 1.8 0.7 0.56 0.52 0.48 0.44 0.3
let vgrid[0] = vtop
compose targets values 0.33 0.36 0.42
let fv = vector(7)
let ftop = 0
let ti = 0

* Every vector that the loops update is made here, in the const plot, because a vector first
* made after an analysis lives in that analysis's plot and is gone after the next one.
let n = 0
let vnow = 0
let slope = 0
let tstop = 0
let tstep = 0
let fnow = 0
let target = 0
let vlock = 0
let kvco = 0
let frac = 0
let running = 0

* idle current, ring stopped with VCTRL at 0
alter vc dc = 0
op
let idd_idle_na = -i(vs) * 1e9
print idd_idle_na
setplot const

foreach celsius 0 30 70
option temp=$celsius

* VCTRL from the top down, each run long enough for six periods at the frequency
* extrapolated from the two points above it
let n = 0
foreach point vdda v0p700 v0p560 v0p520 v0p480 v0p440 v0p300
let vnow = vgrid[n]
alter vc dc = $&vnow
let fv[n] = 0
let running = 1
if n ge 1
let running = fv[n-1] gt 0
end
if running
let tstop = 8u
if n ge 2
let slope = 15
if fv[n-2] gt 0
let slope = 1.6 * ln(fv[n-2] / fv[n-1]) / (vgrid[n-2] - vgrid[n-1])
end
if slope lt 15
let slope = 15
end
if slope gt 45
let slope = 45
end
let tstop = 1u + 6e-6 / (fv[n-1] * exp(-slope * (vgrid[n-1] - vnow)))
end
let tstep = tstop / 500
tran $&tstep $&tstop

* mean period over the rising edges of CLKOUT after the second
* The first periods after the release from .ic run a few percent off, enough to fold the
* curve near the ceiling, so they are left out.
let x = v(k)
let len = length(x)
let a = x[1,len-1]
let b = x[0,len-2]
let ta = time[1,len-1]
let tb = time[0,len-2]
let rise = (a gt vmid) * (b le vmid)
let tc = tb + (vmid - b) * (ta - tb) / (a - b + 1e-12)
let count = mean(rise) * length(rise)
if count ge 4
let tfirst = vecmin(tc * rise + 1 * (1 - rise))
let later = rise * (tc gt tfirst)
let tsecond = vecmin(tc * later + 1 * (1 - later))
let later = rise * (tc gt tsecond)
let tthird = vecmin(tc * later + 1 * (1 - later))
let tlast = vecmax(tc * rise)
let fv[n] = (count - 3) / (tlast - tthird) / 1e6
end
end
let fnow = fv[n]
echo f_{$celsius}c_{$point}_mhz = $&fnow
let n = n + 1
end

if fv[0] gt ftop
let ftop = fv[0]
end

* VCTRL and slope at the lock frequency, interpolated in log frequency
let target = targets[ti]
let vlock = 0
let kvco = 0
let n = 0
while n lt 6
if fv[n] ge target and fv[n+1] lt target and fv[n+1] gt 0
let frac = ln(fv[n] / target) / ln(fv[n] / fv[n+1])
let vlock = vgrid[n] - frac * (vgrid[n] - vgrid[n+1])
let kvco = target * ln(fv[n] / fv[n+1]) / (vgrid[n] - vgrid[n+1])
end
let n = n + 1
end
echo vctrl_lock_{$celsius}_v = $&vlock
echo kvco_{$celsius}_mhz_per_v = $&kvco
if ti eq 1
set vlock30 = $&vlock
end
let ti = ti + 1
end

let f_top_mhz = ftop
print f_top_mhz

* supply current and the restoring stage's thresholds at the 30 C lock point
option temp=30
alter vc dc = $vlock30
tran 10n 12u
meas tran tfirst when v(k)=$&vmid rise=2
meas tran tlast when v(k)=$&vmid rise=last
meas tran iavg avg i(vs) from=$&tfirst to=$&tlast
meas tran vhigh find v(xvco.r3) when v(k)=$&vmid rise=2
meas tran vlow find v(xvco.r3) when v(k)=$&vmid fall=2
let idd_na = -iavg * 1e9
let hysteresis_mv = (vhigh - vlow) * 1000
print idd_na hysteresis_mv
.endc
.end
