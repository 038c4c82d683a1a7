jt_ptat start-up from a 10 us supply ramp
* supply ramp and source impedance
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdda 10
vcell vdda vddacell 0
xdut vddacell 0 phi1r phi2r iptat ibias c1top jt_ptat

* non-overlapping 1 MHz phases
vphase1 phase1 0 pulse(0 {vdd} 5n 1n 1n 488n 1u)
rphase1 phase1 phi1r 200
vphase2 phase2 0 pulse(0 {vdd} 505n 1n 1n 488n 1u)
rphase2 phase2 phi2r 200

* next stages: pfet mirror diodes and the converter's c1 switch
viptat iptatload iptat 0
xloadp iptatload iptatload vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vibias ibiasload ibias 0
xloadb ibiasload ibiasload vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch c1top 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.option method=gear reltol=1e-3
.save i(viptat)
.control
tran 10n 300u uic

* copy current averaged over one f_ref period on a uniform grid
linearize i(viptat)
let points = length(time)
let width = 100
let current = i(viptat)
let running = avg(current)*(vector(points) + 1)
let smooth = (running[width, points - 1] - running[0, points - 1 - width])/width
let ending = time[width, points - 1]

* settle time: end of the last period more than 1 % from the final current
let final = mean(current[27000, points - 1])
let outside = abs(smooth/final - 1) gt 0.01
let settle_us = vecmax(outside*ending)*1e6
print settle_us
.endc
.end
