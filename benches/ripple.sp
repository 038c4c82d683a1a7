supply ripple of 100 mVpp at 12.5 MHz through 10 ohm
.param vctrl0=0.9 ripple=0
vsupply vsup 0 pulse({vdd-ripple/2} {vdd+ripple/2} 0 1n 1n 39n 80n)
vrefstep refstep 0 0
.include loop_fixture.sp
.save v(fptat) v(xdut.phi1f)
.control
tran 10n 80u
wrdata quiet.data v(fptat) v(xdut.phi1f)
alterparam ripple=0.1
reset
tran 2n 80u
wrdata ripple.data v(fptat) v(xdut.phi1f)
.endc
