analog core power at 27 C and 1.8 V, with each block's current
.param vctrl0=0.9
vsupply vsup 0 {vdd}
rsupply vsup vdda 10
vreference vref 0 0.6
vclock fclock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock fclock fref 200
cpin fptat 0 10f
.ic v(vctrl)={vctrl0}

* the top level, wired as in jewel_therm with an ammeter in each block's supply
vmreference vdda s1 0
vmptat vdda s2 0
vmintegrator vdda s3 0
vmvco vdda s4 0
vmfeedback vdda s5 0
vmconverter vdda s6 0
xreference s1 0 fref phi1r phi2r jt_phases
xptat s2 0 phi1r phi2r iptat ibias c1top jt_ptat
xintegrator s3 0 iptat iout vctrl jt_integrator
xvco s4 0 vctrl fptat jt_vco
xfeedback s5 0 fptat phi1f phi2f jt_phases
xconverter s6 0 vref phi1f phi2f c1top ibias iout jt_converter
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

.control
tran 10n 80u
meas tran i_total avg i(vsupply) from=30u to=80u
meas tran v_supply avg v(vsup) from=30u to=80u
meas tran i_reference avg i(vmreference) from=30u to=80u
meas tran i_ptat avg i(vmptat) from=30u to=80u
meas tran i_integrator avg i(vmintegrator) from=30u to=80u
meas tran i_vco avg i(vmvco) from=30u to=80u
meas tran i_feedback avg i(vmfeedback) from=30u to=80u
meas tran i_converter avg i(vmconverter) from=30u to=80u
let core_uw = -i_total * v_supply * 1e6
let reference_na = i_reference * 1e9
let ptat_na = i_ptat * 1e9
let integrator_na = i_integrator * 1e9
let vco_na = i_vco * 1e9
let feedback_na = i_feedback * 1e9
let converter_na = i_converter * 1e9
print core_uw reference_na ptat_na integrator_na vco_na feedback_na converter_na
.endc
