jt_ptat V_R against temperature and supply
* V_R is the average of the resistor node over whole f_ref periods of a settled transient.
* I_PTAT is the average current of the IPTAT copy over the same periods.

* supply and source impedance
vsupply vsup 0 {vdd}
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

* start near the operating point
* The core has no DC path through its switched resistor, so the operating point holds the pair's
* gate and the resistor node at estimates. The transient then settles for 250 periods.
.param gate_start=0.377 node_start=0.0528
.ic v(xdut.a)={gate_start} v(xdut.r)={node_start}
.nodeset v(xdut.vcn)=0.58 v(xdut.vcp)={vdd - 0.95} v(xdut.b)={vdd - 1.0} v(xdut.x)=0

.option method=gear reltol=1e-4
.csparam corner_vdd={vdd}
.save v(xdut.r) i(viptat) i(vcell) i(vibias)
.control
let boltzmann_over_charge = 8.617333e-5
let log5 = ln(5)

* temperature runs at the corner's supply
foreach temperature 0 30 70
  let gate = 0.377 - 1.07e-3*($temperature - 30)
  let node = 0.0528*($temperature + 273.15)/303.15
  alterparam gate_start=$&gate
  alterparam node_start=$&node
  reset
  option temp=$temperature
  tran 2n 300u

  * averages over the last 50 periods, and over each half of them
  linearize v(xdut.r) i(viptat) i(vcell) i(vibias)
  let resistor = v(xdut.r)
  let average = mean(resistor[125000, 149999])
  set vr_$temperature = "$&average"
  let average = mean(resistor[125000, 137499])
  set first_$temperature = "$&average"
  let average = mean(resistor[137500, 149999])
  set second_$temperature = "$&average"
  let average = mean(i(viptat)[125000, 149999])
  set iptat_$temperature = "$&average"
  let average = mean(i(vcell)[125000, 149999])
  set supply_$temperature = "$&average"
  let average = mean(i(vibias)[125000, 149999])
  set ibias_$temperature = "$&average"
end

* supply ends at 30 C
set vr_supply = ( )
alterparam gate_start=0.377
alterparam node_start=0.0528
* The level that equals the corner's supply repeats the 30 C run above, so that run's V_R stands.
foreach level 1.62 1.8 1.98
  if abs($level - corner_vdd) < 1e-6
    set vr_supply = ( $vr_supply $vr_30 )
  else
    reset
    option temp=30
    alter vsupply dc = $level
    alter @vphase1[pulse] = [ 0 $level 5n 1n 1n 488n 1u ]
    alter @vphase2[pulse] = [ 0 $level 505n 1n 1n 488n 1u ]
    tran 2n 300u
    linearize v(xdut.r)
    let resistor = v(xdut.r)
    let average = mean(resistor[125000, 149999])
    set vr_supply = ( $vr_supply $&average )
  end
end

* figures
let vr_ratio_0 = $vr_0/(boltzmann_over_charge*273.15*log5)
let vr_ratio_30 = $vr_30/(boltzmann_over_charge*303.15*log5)
let vr_ratio_70 = $vr_70/(boltzmann_over_charge*343.15*log5)
let vrt_dev_0_pct = (vr_ratio_0/vr_ratio_30 - 1)*100
let vrt_dev_70_pct = (vr_ratio_70/vr_ratio_30 - 1)*100
let iptat_na_0 = $iptat_0*1e9
let iptat_na_30 = $iptat_30*1e9
let iptat_na_70 = $iptat_70*1e9
let iptat_dev_0_pct = (iptat_na_0*303.15/(iptat_na_30*273.15) - 1)*100
let iptat_dev_70_pct = (iptat_na_70*303.15/(iptat_na_30*343.15) - 1)*100
let vr_low_pct = ($vr_supply[1]/$vr_supply[2] - 1)*100
let vr_high_pct = ($vr_supply[3]/$vr_supply[2] - 1)*100
print vr_ratio_0 vr_ratio_30 vr_ratio_70 vrt_dev_0_pct vrt_dev_70_pct
print iptat_na_0 iptat_na_30 iptat_na_70 iptat_dev_0_pct iptat_dev_70_pct
print vr_low_pct vr_high_pct

* settling and supply current, for the record
echo "V_R over each half of the window at 0, 30, 70 C (V): $first_0 $second_0, $first_30 $second_30, $first_70 $second_70"
echo "V_R at 30 C and 1.62, 1.8, 1.98 V (V): $vr_supply"
echo "cell supply current at 0, 30, 70 C (A): $supply_0 $supply_30 $supply_70"
echo "IBIAS copy current at 0, 30, 70 C (A): $ibias_0 $ibias_30 $ibias_70"
.endc
.end
