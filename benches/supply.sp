supply shift of f_ptat from 1.62 V to 1.98 V
.param vctrl0=0.9
vsupply vsup 0 {vdd}
vrefstep refstep 0 0
.include loop_fixture.sp
.save v(fptat)
.control
alterparam vdd=1.62
reset
tran 10n 80u
wrdata low.data v(fptat)
alterparam vdd=1.98
reset
tran 10n 80u
wrdata high.data v(fptat)
.endc
