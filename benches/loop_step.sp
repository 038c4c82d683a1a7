step response of the frequency-locked loop to a step of vref
.param vctrl0=0.9
vsupply vsup 0 {vdd}
vrefstep refstep 0 pwl(0 0 40u 0 41u 0.04)
.include loop_fixture.sp
.save v(fptat)
.control
tran 10n 100u
wrdata step.data v(fptat)
.endc
