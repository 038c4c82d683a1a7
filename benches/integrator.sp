jt_integrator ratio k and the slew of VCTRL
.option method=gear reltol=1e-4 abstol=1e-15

vsupply vsup 0 {vdd}
rsupply vsup vdda 10

* ratio: VCTRL held, I_OUT swept until the two copies cancel
ibias iptat 0 20n
iout vdda iout 25n
vhold vctrl 0 0.9
xdut vdda 0 iptat iout vctrl jt_integrator

* slew: the loop capacitor and the ring's input gates, with no I_OUT and with about three times its lock value
ibias2 iptat2 0 20n
xup vdda 0 iptat2 iout2 vup jt_integrator
iout2 vdda iout2 0
cgate2 vup 0 5f
iout3 vdda iout3 80n
xdown vdda 0 iptat3 iout3 vdown jt_integrator
ibias3 iptat3 0 20n
cgate3 vdown 0 5f
.ic v(vup)=0.3 v(vdown)=1.3

.control
save i(vhold) v(vup) v(vdown)
set numdgt=12

* slew, first so that it runs at the deck's own temperature
tran 0.1u 300u
meas tran tu1 when v(vup)=0.5 rise=1
meas tran tu2 when v(vup)=0.9 rise=1
meas tran td1 when v(vdown)=1.1 fall=1
meas tran td2 when v(vdown)=0.7 fall=1
let slew_up_mv_per_us = 400 / ((tu2 - tu1) * 1e6)
let slew_down_mv_per_us = 400 / ((td2 - td1) * 1e6)
set slew_up = $&slew_up_mv_per_us
set slew_down = $&slew_down_mv_per_us
let vnom = @vsupply[dc]
set vnom = $&vnom

* the balancing I_OUT from two points of a linear sweep at each setting, kept in shell
* variables because each analysis opens a new plot
* 0 C, 70 C, 30 C, VCTRL 0.5 V, VCTRL 1.2 V, 1.62 V, 1.98 V
foreach setting 0 1 2 3 4 5 6
  if $setting eq 0
    option temp=0
  end
  if $setting eq 1
    option temp=70
  end
  if $setting eq 2
    option temp=30
  end
  if $setting eq 3
    alter vhold dc=0.5
  end
  if $setting eq 4
    alter vhold dc=1.2
  end
  if $setting eq 5
    alter vhold dc=0.9
    alter vsupply dc=1.62
  end
  if $setting eq 6
    alter vsupply dc=1.98
  end
  dc iout 20n 30n 10n
  let slope = (i(vhold)[0] - i(vhold)[1]) / 10n
  let ibal = i(vhold)[0] / slope + 20n
  set k_{$setting} = $&ibal
end
alter vsupply dc=$vnom

let slew_up_mv_per_us = $slew_up
let slew_down_mv_per_us = $slew_down
let k_measured = $k_2 / 20n
let k_dev_0_pct = ($k_0 / $k_2 - 1) * 100
let k_dev_70_pct = ($k_1 / $k_2 - 1) * 100
let k_vctrl_pct_per_v = ($k_4 - $k_3) / $k_2 / 0.7 * 100
let k_low_pct = ($k_5 / $k_2 - 1) * 100
let k_high_pct = ($k_6 / $k_2 - 1) * 100
print k_measured k_dev_0_pct k_dev_70_pct k_vctrl_pct_per_v k_low_pct k_high_pct slew_up_mv_per_us slew_down_mv_per_us
.endc
.end
