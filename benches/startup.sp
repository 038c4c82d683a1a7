start-up of the loop from a 10 us supply ramp
vsupply vsup 0 pwl(0 0 10u {vdd})
vrefstep refstep 0 0
.include loop_fixture.sp
.option method=gear reltol=1e-3
.save v(fptat)
.control
tran 20n 450u uic
wrdata startup.data v(fptat)
.endc
