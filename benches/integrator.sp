jt_integrator ratio k and the slew of VCTRL
.option method=gear reltol=1e-4 abstol=1e-15

vsupply vsup 0 {vdd}
rsupply vsup vdda 10

* ratio: VCTRL held, I_OUT swept until the two copies cancel
ibias iptat 0 20n
iout vdda iout 25n
vhold vctrl 0 0.9
xdut vdda 0 iptat iout vctrl jt_integrator

* slew: the loop capacitor and the ring's input gates, with no I_OUT and with twice its lock value
ibias2 iptat2 0 20n
xup vdda 0 iptat2 iout2 vup jt_integrator
iout2 vdda iout2 0
cgate2 vup 0 5f
iout3 vdda iout3 50n
xdown vdda 0 iptat3 iout3 vdown jt_integrator
ibias3 iptat3 0 20n
cgate3 vdown 0 5f
.ic v(vup)=0.3 v(vdown)=1.3

.control
save i(vhold) v(vup) v(vdown)
set numdgt=12

* the balancing I_OUT from two points of a linear sweep, kept in shell variables because
* each analysis opens a new plot
option temp=0
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_0 = $&ibal
option temp=70
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_70 = $&ibal
option temp=30
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_30 = $&ibal
let vnom = @vsupply[dc]
set vnom = $&vnom

* VCTRL at both ends of its range
alter vhold dc=0.5
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_lo = $&ibal
alter vhold dc=1.2
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_hi = $&ibal
alter vhold dc=0.9

* supply ends
alter vsupply dc=1.62
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_162 = $&ibal
alter vsupply dc=1.98
dc iout 20n 30n 10n
let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
let ibal = i(vhold)[0] / slope + 20n
set k_198 = $&ibal
alter vsupply dc=$vnom

* slew at the run's temperature
option temp=27
tran 0.1u 200u
meas tran tu1 when v(vup)=0.5 rise=1
meas tran tu2 when v(vup)=0.9 rise=1
meas tran td1 when v(vdown)=1.1 fall=1
meas tran td2 when v(vdown)=0.7 fall=1
let slew_up_mv_per_us = 400 / ((tu2 - tu1) * 1e6)
let slew_down_mv_per_us = 400 / ((td2 - td1) * 1e6)

let k_measured = $k_30 / 20n
let k_dev_0_pct = ($k_0 / $k_30 - 1) * 100
let k_dev_70_pct = ($k_70 / $k_30 - 1) * 100
let k_vctrl_pct_per_v = ($k_hi - $k_lo) / $k_30 / 0.7 * 100
let k_low_pct = ($k_162 / $k_30 - 1) * 100
let k_high_pct = ($k_198 / $k_30 - 1) * 100
print k_measured k_dev_0_pct k_dev_70_pct k_vctrl_pct_per_v k_low_pct k_high_pct slew_up_mv_per_us slew_down_mv_per_us
.endc
.end
