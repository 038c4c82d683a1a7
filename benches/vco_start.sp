ring start of jt_vco from its operating point at its top current and at VCTRL 0.6 V, under the sample's mismatch

* supply through 10 ohm, VCTRL on a DC source, and the FPTAT pin, wire, jt_phases and a 20 fF pin as load
vs s 0 {vdd}
rs s a 10
vc c 0 {vdd}
xvco a 0 c k jt_vco
cpin k 0 20f
cw k 0 4f
xphases a 0 k p1 p2 jt_phases

* Every run starts from the operating point, where a ring whose balanced state is stable rests,
* and kicks r1 with 20 nA for 100 ns at 0.1 us.
ikick 0 xvco.r1 pulse(0 20n 0.1u 1n 1n 100n 1)

.option method=gear reltol=1e-3
.save v(k) v(xvco.r3)

.control
let vtop = @vs[dc]
let vlow = 0.1 * vtop
let vhigh = 0.9 * vtop
compose vgrid values 1.8 0.6
let vgrid[0] = vtop
let n = 0
let vnow = 0
let periods = 0
let rises = 0
let falls = 0
foreach point top mid
let vnow = vgrid[n]
alter vc dc = $&vnow
if n eq 0
tran 10n 10u
else
tran 20n 16u
end

* rail-to-rail periods: the fewer of the rises through 90 % and the falls through 10 %
let x = v(k)
let len = length(x)
let hi = x gt vhigh
let lo = x lt vlow
let rises = mean(hi[1,len-1] * (1 - hi[0,len-2])) * (len - 1)
let falls = mean(lo[1,len-1] * (1 - lo[0,len-2])) * (len - 1)
let periods = rises
if falls lt rises
let periods = falls
end
let r3 = v(xvco.r3)
let r3_swing = vecmax(r3[len/2,len-1]) - vecmin(r3[len/2,len-1])
echo ring_periods_$point = $&periods
echo r3_swing_{$point}_v = $&r3_swing
let n = n + 1
end
.endc
.end
