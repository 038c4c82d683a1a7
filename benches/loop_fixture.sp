* loop fixture
* supply through the 10 ohm of the ripple row, reference through its source impedance, clock with 1 ns edges
rsupply vsup vdda 10
xdut vdda 0 vref fref fptat jewel_therm
vreference vrefsource refstep 0.6
rreference vrefsource vref 10k
vclock fclock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock fclock fref 200
cpin fptat 0 10f
.include $ROOT/circuit/jewel_therm.sp
