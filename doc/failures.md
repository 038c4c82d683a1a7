# Design failures

Each failure met while building jewel-therm, with its cause and the fix taken.

## jt_phases: non-overlap gap of 0.7 ns

The first cut took the gap from two plain inverters after each phase and gave 0.71 ns at tt, against the 3 ns of the phases_gap row. Starving those inverters with long devices whose gates sit on the rails made the gap shorter (0.45 ns, then 0.38 ns), because the long devices' channel charge dumps into the output at each edge. Long pull-ups in the two gates gave 4.3 ns but drew 154 nA at 1 MHz, because their gates are switched. The fix is one long pfet with its gate on VSSA placed between each gate's series pfets and its output, so that only the output's rise is slowed and no gate load is added: 4.9 ns at tt, 8.5 ns at ss_cold and 3.2 ns at ff_hot (phases bench, schematic). It costs 129 nA at 1 MHz and tt, 233 nW against the 200 nW budgeted for the reference phases.

## jt_converter: regulator rang with a 10 nA amplifier tail

The first cut biased the amplifier with 10 nA. X and the output current then rang with a cycle of about 25 periods, and the output current averaged from 20 to 60 us was still 2 % above its value from 60 to 100 us (part of that came from a preload that lifted X by 4.6 mV at the start). The crossover of the Miller-compensated loop (the pair's gm over 1.35 pF) had reached the pole that the pass device makes on the hold capacitor, which the power budget keeps near 20 kHz. Halving the tail to 5 nA halved the crossover. The loop now settles within about 10 periods, and regulator_step shows 3 % overshoot at tt.

## jt_converter: converter_charge misread the drift at the cap corners

With a fixed preload of 136 fF times Vref f, converter_charge gave q_drift_pct of 0.48 % at ss_cold and 0.39 % at ff_hot, against 0.02 % at tt. The MIM unit is 11 % larger or smaller there, so the preload started the regulator 11 % away from its final current, and the 40 us window still held part of that settling, differently at each frequency and temperature. The bench now measures C1 in a 1 us run first and scales the preload with it. The drift is then 0.033 % at ss_cold and 0.030 % at ff_hot.

## jt_vco: starved inverter chain after the ring
The first restoring stage was a Schmitt latch followed by starved inverters and a plain output inverter, every stage starved at a few unit currents. Its edges stayed slow all along the chain (about 1 us at the latch, 160 ns before the output inverter), so the plain output inverter drew crowbar current and the cell took 140 nA at 0.22 MHz, above the whole budget. The stage was replaced by two drivers that are each starved on one side only, so that the output pfet and nfet are switched at different ring-node levels and never conduct together; the cell then took about 70 nA at 0.36 MHz.

## jt_vco: ring held at its balanced operating point
The first vco_curve runs started from the DC operating point and the ring stayed at it (all three nodes near 1.28 V) for the whole transient at some VCTRL values, because the balanced state is an exact solution that a noiseless transient never leaves. The bench now releases one ring node from 0 V with .ic, and every deck that starts jt_vco from an operating point must do the same.

## jt_integrator: self-cascoded units let k follow VCTRL

The first cut built each unit as a long device under a short device on the same gate, which needs no bias branch. The long device then runs in triode and the pair gains little output resistance, so k moved by -1.2 %/V of VCTRL and by ±0.16 % between the supply ends (integrator bench at tt, schematic), which is half the supply budget of the whole loop. The cascodes now have their own gates, biased from two quarter-scale copies of I_PTAT through narrow long diodes, which gives -0.22 %/V and ±0.01 %. The bias comes from I_PTAT and not from I_OUT, because the converter's current is zero until the ring runs, and a bias taken from it would hold VCTRL at zero.

## jt_ptat: V_R/T of the plain pair falls with temperature

The first cut used the common-substrate nfet_01v8 pair with units of W 20 L 9.5, near an inversion coefficient of 0.01. The ptat_vr bench at tt (schematic) gave V_R = 1.165 U_T ln 5 at 30 C, and V_R/T +0.44 % at 0 C and -0.37 % at 70 C against 30 C, four times the flatness rows. A DC screen of the pair alone with forced PTAT currents then held the slope near -0.4 % from 30 to 70 C for every unit size tried, from W/L 0.02 to 190 and L from 0.5 to 20 um, including the narrow bin whose KT2 is near zero (-0.64 % at 70 C in the transient with W 0.5 fingers at L 20), and a higher inversion coefficient (units of three W 4.5 L 14 devices in series, about 20 times the first) moved it only to +0.60 % and -0.27 %. Raising the pair's drains from 0.175 V to 0.4 V gained less than 0.1 %. The pfet_01v8 pair in separate wells gave V_R = 2.25 U_T ln 5 and -3.8 % at 70 C in the same screen, and it would put the resistor node near VDDA, away from the VSSA-referred C2 switches. The fix keeps the nfet pair and adds one short device (W 4.4 L 2) beside the 5x units. Its threshold falls faster with temperature than that of the long units, so its share of the 5x current, and with it V_R/T, rises with temperature. ptat_vr at tt then gave +0.087 % at 0 C and +0.072 % at 70 C. The residual is a bow, both ends above 30 C, because the share grows exponentially while the pair's slope is nearly linear.

## jt_ptat: start-up kick and cascode biases

The first start-up device only pulled the pfet mirror's gate into the pair's gate. Both cascode biases are derived from the core current, so with the core off the cascodes were off too and the operating point stayed at zero current. A second start-up device on the same coupled node now pulls vcp down into vcn. The kick also overshot to three times the final current, and because the core settles with a time constant near 20 us (the gate capacitance of 16 pair-sized units at 25 nA), the overshoot alone took the start-up past 110 us. A stronger discharge device on the coupled node ends the kick earlier, so the core approaches from below.

## jt_vco: restoring thresholds swapped at high ring current
The first cut starved each of the restoring stage's two drivers with a copy of the control current. Its upper threshold sits one pfet gate drop below VDDA and its lower one an nfet gate drop above VSSA, both at that current, so once the control current reached strong inversion (VCTRL 0.55 V at ss_cold, 0.6 V at tt) the two drops added up to more than the supply, both output devices stayed off and CLKOUT stuck. In the loop this is a latch-up, because a stopped ring draws no C1 packets and the integrator drives VCTRL further up. The drivers now take one unit of a fixed reference current from a beta multiplier inside the cell, so their thresholds no longer move with VCTRL, and the same reference caps the control current at four units, which bounds the top frequency.

## jt_vco: ring stalls at the top current on ss at 0 C
With the ceiling in place, vco_curve at ss_cold showed the ring dying out to its balanced state (all nodes near 0.86 V) at 0 C and 30 C once the control current reached about 16 nA, while it ran at 70 C and at tt. The switches were W 0.42 L 0.15 nfets and W 1 L 0.15 pfets, and at 1.62 V and 0 C the short narrow nfet switch left too little loop gain at the balanced state. Switches of L 0.5 keep the ring running at every point of every corner, but they add node capacitance, so the same four-unit ceiling now gives a top of only 0.54 MHz at 70 C on tt and 0.47 MHz on ss_cold, close to the lock frequency. A five-unit ceiling stalled the L 0.5 ring again on ss at 0 C, so the ring's headroom at the top current is still open.

## jt_ptat: flatness misses at the process corners

With the compensation device sized at tt (W 3.9 L 2), ptat_vr gives V_R/T against 30 C of +0.075 % at 0 C and +0.083 % at 70 C at tt, but +0.120 % at 0 C on ss_cold and +0.134 % at 70 C on ff_hot (limits 0.11 % and 0.09 %). The compensation leaves a bow of about 0.16 %, both ends above 30 C, and the short device's share of the 5x current moves with the process, which tilts the bow by about 0.05 % each way. No single width meets both ends at every corner. Raising the pair's drains widens the bow in the DC screen, so the open remedies are a compensating element whose share grows linearly rather than exponentially with temperature, or a bow that the trim can take out.

## jt_ptat: the narrowest long nfet bin fails at ss and 70 C

The bias diodes and the IBIAS copy were first drawn with nfet_01v8 of W 0.42 L 20. At the ss corner and 70 C the kit's card for that bin gives no operating point, even for a single diode-connected device, and both benches stopped at their first time point. These devices now use W 0.6, one bin up.

## jt_ptat: bias branches twice their intended current

The nfet cascode bias was fed by a pfet of W 1 L 20 against mirror units of W 2 L 20, meant as a quarter of the core current. The ff_hot run showed about half, and the IBIAS copy, scaled from that branch, at 1.9 times I_PTAT, because the narrower pfet does not scale with its width. The quarter is now two mirror units in series, and IBIAS reads 1.07 times I_PTAT at tt.

## jt_vco: restoring stage too slow for a faster ring
With a ceiling of eight units, vco_curve at ss_cold gave no frequency at 0 C with VCTRL at VDDA, although the ring nodes swung rail to rail near 0.85 MHz. Each driver of the restoring stage slewed gp or gn through one reference unit (about 5 nA on ss), which took about half a period, so CLKOUT stopped between the rails and never crossed mid-supply. Each driver now takes four reference units.

## jt_vco: nfet-only starving through a VCTRL device in each stage
A ring starved on its nfet side only, with its own VCTRL device and ceiling units under each switch, never settled into oscillation at tt. With VCTRL at VDDA the VCTRL device sits in triode, and its channel, about 35 fF, loads the node under the switch, so each falling edge shared charge into it and the nodes hung near 0.9 V. The ring went back to starving both sides from mirrored copies of one control branch.

## jt_vco: three stages of short switches stall at the top current
Three stages with L 0.15 switches stalled at ss_cold, 0 C, even with the four-unit ceiling, and three stages with L 0.3 switches and a wide pfet stalled there with eight units: the nodes settled at about 0.87 V, with the ring's current sources left 0.12 to 0.2 V of drain voltage. At the balanced state a stage's gain is about the intrinsic gain of its switches, which falls once the current leaves weak inversion, and three stages need a gain of 2. Five stages of minimum switches need only 1.24, and they also halve the node capacitance, so seven units give a top of 1.1 to 1.5 MHz at every corner and temperature.

## jt_vco: halved control branch stalls the ring on ss at 0 C
To cut the two bias branches' current, the control branch was run at half the ring current, with each ring current source built of two units and a ceiling of three units. At tt the top was 1.49 to 1.07 MHz and the cell drew 100 nA at lock, but at ss_cold the ring stopped at 0 C with VCTRL at VDDA, and vco_curve's four-period runs printed curves that folded near the ceiling at 70 C. The four-period runs were too short, because the first periods after the release from .ic run a few percent off; the bench now runs six periods and leaves the first two out. The stall at ss_cold was left unexplained, and the cell keeps one unit for each ring current source.

## jt_vco: five-stage ring outside the specification

To raise the top frequency, one cut made the ring five stages of minimum switches under a seven-unit cap, because three stages of minimum switches settled at their balanced state on ss at 0 C. The specification asks for a three-stage ring, so that cut was not kept. The stall that had been blamed on the ring came from the restoring drivers, which one reference unit could not slew above 0.8 MHz on ss at 0 C. Three stages of L 0.5 switches with drivers of four units and a six-unit cap run at every VCTRL from 0.3 V to VDDA at the three corners and 0, 30 and 70 C, with the top at 1.11 to 1.26 MHz at 0 C and K_vco near lock at 70 C between 0.65 and 0.96 of its 0 C value (vco_curve, schematic).

## jt_integrator: long narrow bias diodes on ss

With the cascode-bias diodes drawn as W 0.42 L 20, the integrator bench gave k 25 % off at 30 C on ss_cold, with singular-matrix warnings on those devices, while 0 and 70 C read normally. The kit's bin for the narrowest long devices misbehaves on the slow corner, as jt_ptat also met. The four bias devices are now W 0.6 L 20, and k holds within 0.013 % over temperature and supply at the three corners (integrator bench, schematic).

## jt_converter: output current overshot while the hold capacitor recharged

The first cut (tail 4.7 nA, Miller capacitor 1.35 pF, hold capacitor 31 C1) settled X within about 10 periods, but its IOUT current, averaged over each period, overshot the 0.34 to 0.42 MHz step of regulator_step by 20 % and stayed more than 1 % from its final value for 60 us at tt. The pass device carries the step with its pole gm/C_X (near 16 kHz), and the integrator (the pair's gm over the Miller capacitor, near 7 kHz) then returned X to VREF so fast that the charge the hold capacitor took back came out of IOUT on top of the packets. The fix raises the pass pole to about 29 kHz (short, wide pass units at 22 /V, hold capacitor 25.6 C1) and slows the integrator to about 2.5 kHz (2.3 nA tail, 2.05 pF), near C1 f / C_X, where the charge the hold capacitor takes back matches the charge that the low X withholds from the packets. IOUT then settles in 14.3 us with 3 % overshoot.

## jt_converter: a wider pass unit of the same length gave no gm/I

Redrawing the pass and copy units from W/L 2/6 to 4/3 at the same 12 um^2 raised their gm/I only from 17.0 to 17.4 /V at 13.4 nA a unit (regulator_step at tt), because the long pfet's slope factor, not its inversion level, set it. Shorter units do better at the same area: 19.7 /V at L 1.5 and 22.1 /V at L 1, which the pass and copy units now use, cascoded so that the short channel's DIBL does not set the copy ratio.

## regulator_step: 200 us after the step hid the output current's slow tail

With the slower integrator, the last ten periods of a run ending 200 us after the step still stood about 0.3 % above the current reached 400 us after the step, so the final value that iout_settle_us is measured against was wrong by a third of its 1 % band. The bench now runs 168 periods (400 us) after the step.

## startup: fixture title read as an inductor
The start-up deck includes the loop fixture, whose first line was a title. The loop benches strip that line, but ngspice reads it inside an include as an element line ("loop fixture" as an inductor), and signoff voided both start-up runs on the warning. The fixture's first line is now a comment, which the loop benches still strip.

## jt_vco: slow slew to lock from the supply ramp
Started from the all-zero state, the ring stayed near its balanced point until the integrator's I_PTAT/7 alone had raised VCTRL to about 0.45 V, at 194 us at 0 C and 116 us at 70 C (startup at tt, schematic). settle_us was 382 and 384 us against the 400 us limit, and f_PTAT was still drifting at the end of the run. jt_vco now has a start-up boost of four reference units into VCTRL that stops once the control branch carries half a reference unit.

## jt_vco: start-up boost driven by the reference's kick
The first boost took its units' gate from pg alone. The reference's start-up kick pulls pg to VSSA during the supply ramp, so the boost threw VCTRL to 0.82 V at 0 C and 1.42 V at 70 C within 5 us, and at 70 C the integrator then needed over 400 us to bring the ring down from its ceiling. A switch on sx now holds the boost off until the reference runs.

## jt_integrator: quarter-scale copies put the loop's crossover on the regulator's

With k = 9/8 from quarter-scale copies (I_PTAT/4 against 2 I_OUT/9) and 1.2 pF, the loop's crossover sat near 14 kHz, on top of the converter regulator's own 8 kHz, and the first closed loop at tt and 30 C rang with a period near 50 us for more than 100 us. The copies are now at one eighth (I_PTAT/7 against I_OUT/8, k = 8/7), which lowers the loop's crossover to about 8 kHz and trims the subtractor's current.

## jt_converter: a slow integrator leaves f_PTAT drifting in the closed loop

The regulator was first slowed to 2.5 kHz (2.3 nA tail, 2.05 pF), which took the slow tail out of IOUT on a step of the packet rate. In the closed loop, though, f_PTAT follows the packet charge C1 X, and X then returned to VREF with a time constant near 64 us, so f_PTAT was still drifting 100 us after the start, and from a supply ramp X was still 80 mV high after 300 us. The tail is back at 4.7 nA and the Miller capacitor is 1.0 pF (11 kHz), which makes X the faster of the two at the cost of a 19 % slow overshoot on IOUT (regulator_step at tt).

## Whole-loop benches: the operating point does not find the core's current

Started from an operating point with VCTRL preset alone, the loop did not lock: with the C2 switches open at DC the core's current level is free, and the operating point put 10 uA in it, while the converter's pass gate sat at the rail because no packet flows at DC. The benches now take the core's r and a and the converter's X and G from a 160 us open-loop probe and preset them with VCTRL.

## jt_vco: boost on a VCTRL comparator with a bp kick left the ring stopped
A second cut stopped the boost on a comparator that sensed VCTRL directly rather than a copy of bp, and let the reference's kick pull bp down (and, in a further try, hold r1 at VSSA) so that the ring would not wait for bp to slew. In both tries the startup bench at tt saw no more than one FPTAT edge at 0 C and none at 70 C: bp sat at the ceiling current, the converter drew no packets, and VCTRL climbed to 1.5 V by 450 us. The cause was not isolated in the time given, and the cut was withdrawn in favour of the boost that stops on the copy of bp.

## Whole loop: underdamped on a step of VREF

loop_step at tt overshoots by 48.7 % against the 25 % row: a 40 mV step of VREF moves f_PTAT from 0.355 to 0.313 MHz, and the loop swings well past the new lock. The loop's slow pair comes from the integrator and the converter's X returning to VREF (a linear model of VCTRL, X and the Miller node gives a pair near 12 us and a real mode near 24 us), and the large step also slews the converter's amplifier. Not fixed yet; it stands in signoff/pending.

## jt_ptat: lone junction strips leaked into r and unbalanced the pair's drains

Every finger of the pair and of the I_PTAT copy was first given two whole end strips (ad = as = 5.8 um^2 at W 20). At 70 C such a strip leaks 2.16 pA with the kit's js and jsw, 76 times its 30 C value, so the leakage stayed out of the trim and showed up at 70 C. The eleven sources on r leaked 17.0 pA, 0.058 % of C2 f_ref V_R at tt and 0.067 % at ff_hot. d2 carried eleven drains against d1's three, 17.5 pA more, and the pfet mirror supplies both, so m2 ran below m1 and V_R rose. The copy's three strips on f1 added 6.4 pA to I_PTAT (leakage bench, schematic). ptat_vr at tt then gave I_PTAT/T at 70 C of +0.212 % against 30 C, while V_R/T gave +0.083 %. The fix counts the strips as the common-centroid row draws them. The 5x units form one block with d2 at both ends, so r holds five shared strips. Dummy fingers on d1 give d1 the same strips as d2, and the two copy units share their drain strip. r then leaks 5.2 pA, d1 and d2 are within 0.18 pA of each other, and f1 leaks 3.4 pA. With this fix, ptat_vr gives V_R/T at 70 C of +0.046 % at tt, +0.013 % at ss_cold and +0.085 % at ff_hot, against +0.083 %, +0.046 % and +0.134 % before, and I_PTAT/T of +0.075 % at tt.

## leakage bench: r held by a source, and gmin in the junction currents

The first cut of the leakage bench held jt_ptat's r at V_R with a voltage source. In weak inversion the pair's gate-source difference does not fix the current, so the operating point came out at 2.8 uA, with d2 at 97 mV and f1 at 46 mV, and d1 then read 0.8 pA above d2 although their junctions were drawn equal. r is now loaded by a resistor of 1/(C2 f_ref), taken from C2 measured in the same run, and the core settles at its own V_R (56.4 mV at tt and 70 C) and drain voltages. The junction currents that ngspice reports for BSIM4 (ibd, ibs) also hold gmin times the junction voltage, 1.3 pA at the default 1e-12 S on a pfet drain near 0.5 V against 0.07 pA of leakage. The bench therefore sets gmin to 1e-18 S, and its figures agree within 0.3 % with the kit's js and jsw by hand.

## Whole-loop benches: the open-loop probe balanced 4.5 % above the closed loop

At tt and 30 C the open loop's two currents on VCTRL balanced at 0.374 MHz, while the closed loop
locked at 0.358 MHz. The probe wires the cells without the top level's wire loads, and the 6 fF on
C1TOP is charged to X and emptied with C1 on every packet, so the probe's converter drew about
4.3 % less charge per period than the loop's. With every wire load but that one the balance stayed
at 0.3744 MHz; with all of them it fell to 0.3583 MHz, on the closed loop's lock (open and closed
loop at tt, 30 C, schematic, before the converter's feedforward unit; with it, 0.3742 and
0.3582 MHz against 0.3581 MHz). A fixed 10 us average of the probe's currents, 3.6 FPTAT
periods taken before the converter's X has settled from the ramp, added -1.6 to +0.8 % at the
corners tried. With the feedforward unit on VCTRL, the held source also takes that unit's
packet-rate current, whose average the simulator's samples left 9 to 13 % of the copy current
off zero at tt and 30 C, so the converter's VCTRL port needs a source of its own in the probe. The probe to take
is set out in the loop findings, under Predicting the lock frequency from the open loop. The
probe now has the top level's wire loads, but it still presets VCTRL from the formula.

## ripple: an FPTAT period without a PHI1F pulse at ff_hot

The ripple bench at ff_hot counted one FPTAT period without a PHI1F pulse (ripple_runts). Every
FPTAT edge had exactly one PHI1F pulse within half a period of it, at 0.5, 0.99 and 1.5 V, before
and after the converter's feedforward unit. FPTAT rises in 43 to 91 ns and jt_phases trips below
mid-supply, so PHI1F's edge can lead FPTAT's mid-supply crossing by up to 4.6 ns under ripple; the pulse of the window's first FPTAT edge led it by 1.1 ns
and fell outside the span that the count matches against. The count should give each pulse to
the nearest FPTAT edge, counting the PHI1F edges from half a mean period before the first FPTAT
edge to half a mean period before the last, which reads 0 at ff_hot. The ripple bench now
counts this way.

## Whole loop: smaller hold capacitor and larger loop capacitor on a step of VREF

Run to 160 us with the final value taken over its last 25 us, loop_step at tt gave 159 % overshoot
for the loop as it stood (C_int 1.2 pF, C_X 3.2 pF), not 48.8 %. A step of X sends the charge
(C_X + C_miller) times the step through the pass device and its copy into IOUT, and the loop took
it for packets. Two cuts that kept the circuit's structure were tried on the loop_step deck at tt
(schematic). C_X at 1.6 pF with C_int at 2.0 pF, which by the charge on C_X alone would move VCTRL
by just its final step, still undershot by 24 %, because the 1.0 pF Miller capacitor is charged
through X as well. C_int at 3.84 pF cut the undershoot but gave the loop a time constant near
60 us. The fix is a feedforward unit of (C_X + C_miller)/8 from X to VCTRL, which returns that
charge to VCTRL, with C_int at 0.6 pF: 1.1 % overshoot at tt, and 0.3 pF gave 5 %.

## Whole-loop benches: the core crept after the preset

With the converter's feedforward unit the loop took up its VCTRL error within about 20 us, but
f_PTAT then fell by 1.1 % more over the next 100 us (conversion at tt and 30 C). The core's nodes
a and r were preset from averages over the open loop's last 10 us, and its mirror gate and
cascode biases came from the operating point, so the core started off its state and settled with
its own time constant of tens of microseconds, taking I_PTAT down by 0.8 %. The core's nodes,
with the top of C2, are now read at the open loop's last instant, on the same phase of f_ref as
the loop's start, and the halves at tt and 30 C fell from -0.089 C to +0.017 C.

## Whole-loop benches: a wander of f_PTAT at ss_cold and 70 C

At ss_cold and 70 C the conversion's window halves read -0.205 C against 0.1 C, while the loop
had settled within 20 us. f_PTAT, period by period, wanders by about 0.03 % over tens of
microseconds, with an excursion near 100 us. Three reruns of that point from the same preset
were tried: a charge tolerance of 1e-16 C (1.65 times the CPU), a 25 ns ceiling on the time step,
and no supply resistance. Each showed the same excursion at the same time, so the wander comes
from the circuit. A run at reltol 1e-4 showed no excursion but drifted by 0.2 % from the preset,
which the probe had found at reltol 1e-3. The source is not found; conversion_settled stands in
signoff/pending.

## ripple: the loop with the feedforward unit shifts under ripple at ff_hot

With the feedforward unit and the 0.6 pF loop capacitor, the ripple bench at ff_hot reads a
shift of -0.85 C against 0.5 C, where the loop before it read +0.013 C (ripple at ff_hot,
schematic; -0.29 C at tt and -0.25 C at ss_cold now). Under ripple f_PTAT also wanders, and the
ripple run's halves reach 0.36 to 0.72 C in every variant, but the shift kept its sign in all of
them. Four variants were run at ff_hot: the unit tied to VSSA in place of VCTRL (-0.52 C), the
loop capacitor at 1.2 pF (-0.77 C) and at 0.9 pF (-0.78 C), and jt_ptat as it was before its
junctions were balanced (-0.70 C). None of them brings the shift back, so neither the unit nor
the loop capacitor alone is the cause, and the earlier loop's probe, which preset the core from
averages, has not been run against the present circuit. The row stands in signoff/pending.

## ripple: the ripple run started 50 mV below the presets' supply

The ripple bench read -0.85 C at ff_hot (tt -0.29 C, ss_cold -0.25 C) against 0.5 C, and the
ripple run's halves stood at 0.36 to 0.84 C at every temperature tried from 58.5 to 79 C, so the
shift did not follow the distance to 2/5 of f_ref. Run to 400 us, the ripple run settles to -0.09
C over 150 to 400 us: the bench's figure is the tail of its start (ripple at ff_hot, schematic,
before the converter's pass and copy exchange and with the 100 us settle).
The pulse sits at its low level at t = 0, 50 mV below the supply at which the open-loop probe took
the presets, so the preset gates that follow VDDA (the core's mirror gate b and cascode bias vcp,
the converter's G) start with 50 mV too little gate drive. r falls by 2.1 mV within 9 us, I_PTAT
with it, and f_PTAT, 7 % high over the first 20 us while the ring's own 4 % under ripple is taken
up, falls to 2.4 % low at 40 to 60 us and is still 0.25 % low over the bench's window. With the
ripple started from the mean supply (two pulse sources in series, the waveform the bench's from
1 ns on), the same circuit reads -0.08 C at tt, +0.01 C at ss_cold and +0.02 C at ff_hot (variant
of the ripple pair, schematic). The fix is that start in the loop module's pulsed supply, which a
second source now gives: the bench reads +0.14, +0.33 and +0.27 C at tt, ss_cold and ff_hot.

## jt_converter: a filtered rail for the pass device and its copy

To keep the ripple off the pass device's gate drive without a capacitor on G, the pass and copy
units and their cascodes were put on a rail of their own, fed from VDDA through a pfet of W 1 L 2
with its gate on VSSA (about 28 kohm at ff_hot) and held to VSSA by a 2 pF MIM unit. At a fixed
clock at ff_hot and 70 C, G's answer to the ripple fell from +16.2 to +1.3 mV and the copy
current's shift from +0.040 to +0.001 %. The ripple bench, which starts the ripple 50 mV below the
presets' supply, still read -0.76 C over its window (ripple pair at ff_hot, schematic), because
the core's knock at the start sets that figure. The rail degenerates the pass device by about
4 % of w_p at ff_hot and more at ss_cold, so it was not kept.

## jt_integrator: copies at four times the area on the nfet side

The integrator's copies carry most of the trimmed error's spread at 70 C (k against 30 C, sigma
0.214 % over 20 samples of the integrator bench at tt). nfet units of W 4 L 20 in place of W 1 L 20
cut it to 0.148 %, but loop_step at tt overshot by 31 % against 25 %, because the nfet diodes'
gate capacitance on IOUT, about 6 pF for nine units, put a pole near the loop's crossover. The
nfet units were set to twice the area (loop_step 7.4 to 9.9 % at the three corners) and the pfet
units, whose capacitance on IPTAT is outside the loop, to four times (start-up at tt 156 and
212 us at 70 and 0 C): k's 70 C sigma is 0.133 %. A shorter unit at the same area cannot move the
copies toward strong inversion, because the kit's models stop at L 20 um. The copies stay the
largest element until they are exchanged or the ratio is moved out of them.

## jt_ptat: the pfet mirror's pairs exchanged on the f_ref phases

The core's pfet mirror was built as two pairs that exchanged sides on every PHI2R, as the
converter's pass and copy pairs do. Over four samples of a ptat_vr variant at 30 and 70 C (tt,
schematic) the sigma of V_R/T at 70 C against 30 C fell from 0.073 to 0.037 % and that of V_R
from 0.71 to 0.35 %, but ptat_vr's CPU time rose from 182 to 384 s and V_R/T at 70 C moved from
+0.046 to +0.061 % on the nominal draw.
With the compensation device at W 17 L 4 the exchange kept every jt_ptat row at the three
corners, but V_R's supply rows moved from -0.052 and +0.042 % to -0.095 and +0.084 % at ff_hot, and
the whole loop's supply_shift rose from +0.61 to +1.37 C at ff_hot and to +1.13 C at tt, against
1.0 C (supply, schematic). Longer mirror cascodes (W 10 L 4 in place of L 1), which hold the two
sides' sources closer together, left V_R's supply row at -0.084 % and supply_shift at +1.39 C at
ff_hot, so the exchange's pull on the supply is not traced. The exchange was not kept.

## Mismatch: the mirrors' threshold offsets put the trimmed error beyond 2 C

On the sign-off's 30 samples at tt (spread, schematic) the trimmed error at 70 C has a sigma of
1.37 C, three samples read beyond 2.0 C (at worst +3.24 C), and f_PTAT at 30 C spreads by 5.85 %
against 4 %. The shares at 70 C (spread_shares at tt) trace it to the mirrors, each of which is
alone above the 0.3 C line at 3 sigma that all of them share: jt_ptat's pfet mirror 0.91 C of
sigma, the integrator's nfet and pfet copies 0.77 and 0.51 C, the converter's pass and copy units
0.44 C and the I_PTAT copy 0.17 C; the pair adds 0.28 C. The hand estimates had put the pfet mirror
at 0.38 C and the converter near 1.5 C. The fix is not taken yet: larger units toward strong
inversion where no pole or start-up time forbids it, and an exchange of the matched units every
period where one does.

## jt_ptat: the compensation device's width against the bow at the corners

With m2x at W 3.9 L 2, V_R/T at 0 C read +0.120 % at ss_cold against the 0.11 % line, while 70 C
read +0.085 % at ff_hot against 0.09 %. A variant of ptat_vr at 0, 30 and 70 C (schematic) gave,
at ss_cold and ff_hot, for m2x (and its dummy xm1x) at W 2.9 L 1.5: +0.245/-0.144 and
+0.157/-0.090 %; W 3.4 L 2: +0.166/-0.044 and +0.065/+0.027 %; W 4.4 L 2: +0.074/+0.068 and
-0.029/+0.143 %. The width tilts both corners the same way, and ss_cold needs more of it at 0 C
while ff_hot needs less at 70 C, so no width at L 2 meets both. At L 3 and L 4 the bow is smaller
(the sum of the two ends at ss_cold 0.101 and 0.084 % against 0.133 %) and each micrometre of width
tilts less. W 17 L 4 meets both lines at every corner (ptat_vr: +0.098 % at 0 C on ss_cold,
+0.079 % at 70 C on ff_hot) and raises V_R from 1.188 to 1.256 U_T ln 5, which puts f_PTAT at
0.378 MHz at 30 C on tt (conversion, schematic).

## jt_ptat: more pfet mirror units a side

In place of the exchange, the mirror was given four and then eight units of W 2 L 20 a side, for
a half and a quarter of the pairs' threshold difference. ptat_vr at the three corners (schematic)
read V_R/T at 70 C against 30 C of up to +0.35 and +1.15 % at ff_hot, and V_R's supply rows up to
-0.12 and -0.35 %. The cascode biases take a quarter of the core current from two mirror units in
series on the same gate, so four or eight units a side halve or quarter the cascode biases'
current against the core's, most likely the cause; the bias drops were not measured. The bias
network would have to be scaled with the mirror, and the mirror stays at two units a side.
After the converter's pass and copy pairs were exchanged every period and the integrator's units
grown, the same 30 samples read a sigma of 1.01 C at 70 C, with two beyond 2.0 C (at worst +2.69 C),
and the converter's share fell to 0.004 C; jt_ptat's pfet mirror (0.91 C) and the integrator's nfet
copy (0.53 C) now lead.

## jt_integrator: pfet copies at four times the area

In the closing sign-off's run with the pfet units at W 8 L 20 (four times the first cut), the
conversion_supply point at ss_cold, 70 C and 1.98 V fell from 0.41 to 0.27 MHz within 20 us of its
start and was still rising through the window (trimmed error -20.1 C, halves +57 C), while every
other point held. The recovery over about 100 us is near the time constant of the pfet diodes'
capacitance on IPTAT (about 14 pF against 0.5 uS), which the loop's presets leave to the operating
point; that cause is not yet shown by a run. The pfet units went back to W 2 L 20; the nfet units
stay at twice the first cut's area.

The clean-clone run on the W 2 L 20 pfet units failed at the same point (-17.3 C), so the units
were not the cause. The open-loop probe at ss_cold, 70 C and 1.98 V, which held VCTRL at 0.538 V
through the supply ramp, left the ring at its mid-rail balance: its ceiling reference started
near 15 us, but r1 sat at 0.84 to 0.97 V with no edge from 12 us on, so no packets drained X, the
amplifier drove G to VDDA and X rose to 1.29 V. The loop then started from X and G at those values.
The same condition started from the ramp in the closed loop (startup, ss_cold, 70 C, 1.98 V,
schematic) locked within 1 % at 276 us, so the stall belongs to the probe's held VCTRL. The probe
now clocks the converter's phase generator from a source at the formula's lock frequency and
leaves the ring out.

## jt_ptat layout: taps only at the ends of the rows

The first drawing put p-taps and n-taps only between the diffusion groups of each row. Magic's rules then found 17 n-diffusion and 10 p-diffusion points more than 15 um from a tap (LU.2, LU.3), in the middle of the pair's ten-unit diffusion and on the far edges of the W 20 units. Each row now has a tap stripe above and below it, joined to the taps between the groups, so no point of a W 20 unit is more than 10 um from a tap.

## jt_ptat layout: start-up kick lost in the wiring on x

The first drawing raised every net on a met3 riser at the layout's left edge and put the start-up capacitor at the far right of the MIM row, far from xmst, xmsc and xmsd. Magic extracted 75 fF of wiring on x against the 5 x 5 um start-up capacitor of about 50 fF, so the supply ramp's kick on x fell to less than half, and ptat_startup on the extraction (with the schematic's wire loads removed for LVS) read 139.9 us at ss_cold and 0 C against the 100 us row, and 95.7 us at tt and 0 C. The fix puts the start-up devices in a row of their own under the start-up capacitor and raises each net near the middle of its pins: x then carries 10.9 fF, and ptat_startup reads 36.5 to 71.7 us at the three corners.

## jt_ptat layout: C2's ring round C1 beat against the FPTAT loop

The first drawing joined the four C2 units by a met4 ring of c2top in the lanes round C1 and took c1top out on met5 over the south C2 unit. Magic extracted 4.8 fF between c1top and c2top, and conversion at tt and 70 C on the extraction swung by about ±1 C with the 40 us beat of 8 f_PTAT against 3 f_ref, reading -1.41 C with halves of -1.21 C. The fix fills the lanes round C1 with a vssa ring, joins the C2 units on met5 over three corner dummies and takes C1 out at 45 degrees through the fourth corner: 0.27 fF remains, and the same run reads +0.39 C with halves of -0.011 C. That residue still beat at 0 C, where 3 f_PTAT lies 13 kHz from f_ref: halves of +0.34 C on the point, against -0.036 C on the schematic core. The lanes beside C1 were then widened from 2 to 6 um, which clears C1's exit from the C2 corners by 3.4 um and leaves 0.005 fF between the two nets. Conversion at tt and 0 C on that extraction reads -0.03 C with halves of -0.045 C on the trim and -0.026 C on the point (`signoff sim` on commit 4ba7810).

## Whole-loop benches: the ring probe cut to 16 us a point

The ring's curve was probed for 16 us at each VCTRL value, in place of 20 us, to cut a point's
cost. At tt, 0 C and 1.62 V the 0.500 V point then held too few edges after the ring's start to
give a frequency, the curve began at 0.525 V and 0.359 MHz, and the lock at 0.344 MHz fell below
it, so conversion_supply failed at tt in the clean-clone run on commit 4c952aa. The probe is back
at 20 us a point; the open loop's cut from 140 to 125 us stays.

## ripple: the quiet run's halves at ff_hot follow the probe

On the extracted core the ripple bench's quiet run at ff_hot read halves of -0.129 C with the
ring probed for 16 us a point and the open loop for 125 us, and -0.140 C with 20 and 140 us, both
beyond 0.1 C, so ripple_settled was listed as pending. With 20 and 125 us, the probes that stand
now, the clean-clone run on commit 598c391 met it, and the sign-off failed on the pending row that
nothing failed under. The row is out of the pending list again. The quiet run starts about 6 %
above lock, and how much of the wander after lock falls into its window depends on that start.

## jt_vco: the ring's balanced state was stable at every VCTRL

Three of 22 mismatched whole-loop starts never locked: the ring did not run, so the converter drew
no packets and the integrator held VCTRL at the top of the ring's range. Started from its
operating point with a 2 fC kick on r1, the nominal ring itself settled back to its balanced
state at every VCTRL from 0.52 V to VDDA (tt, 27 C), and vco_start at tt read no rail-to-rail
period in any of 32 samples at either point. Each stage's current source degenerates its
switch, so near the ring's frequency a stage passes only the ratio of its source node's
capacitance to its load, 0.75 at 1 MHz against a DC gain of 110 (AC run at the top current).
The ring ran only on a limit cycle that the start's large swing reached, and mismatch removed it.
The earlier notes on a ring held at its balanced state and on short switches that stall saw the
same state. Bypass capacitors of 10 to 40 fF on the current sources' drains made the balance
unstable, but the ring then swung only 0.7 to 0.9 V and never crossed the restoring stage's
thresholds. The first stage now takes CLKOUT in place of r3, so the restoring stage's
hysteresis sits inside the loop and the loop has no stable balanced state. vco_start then reads
5 to 16 periods at the top and 7 to 20 at 0.6 V over 32 samples at 0 and 70 C at each corner.

## jt_converter: the exchange toggle's dynamic nodes leaked to mid-supply at ff and 70 C

Mismatched parts at ff, 70 C read 8 to 27 C low after the 30 C trim, and the nominal part drew
104.7 uW in lock at ff, 70 C and 1.98 V. MS and SL were dynamic for half an FPTAT period, and the
off transmission gates leaked them towards the opposite level within that time, so the master-slave
stage rested near its trip point, SELA and SELB sat near mid-supply and all eight exchange switches
were half on. Each unit's current then split between the pass and the copy side by the switches'
own mismatch. converter_charge at ff_hot put MS and SL between a quarter and three quarters of the
supply for 13.4 % of its window at 70 C (schematic). MS and SL now each have a weak keeper of
L 4, an inverter back from MSB and from SELB, and the same run reads 0.010 %. Keepers of L 1 were
too strong: the transmission gates could not write over them, and at ss_cold the stage stalled at
mid-supply for half the window and drew 12.9 uA. The L 4 keepers' gates put about 19 nA more on the
converter at tt in lock (power, schematic: 0.980 uW for the core).

## jt_vco: the ring closed through its restoring stage is sensitive to the time step

With the first stage on CLKOUT, the fast restoring edge sits inside the ring, and the whole-loop
runs' 10 ns ceiling on the time step leaves f_PTAT a period scatter of 0.21 % at ss_cold, 0 C and
1.62 V (conversion_supply's point, by hand on its deck), against 0.035 % for the ring before. The
scatter falls to 0.14 % at 5 ns and 0.05 % at 2 ns, and a separate supply for the FREF phase
generator left it at 0.24 %, so it is numerical and not a pull from f_ref. Its low-frequency part
moves 10 us averages by up to 0.4 %, and supply_settled at ff_hot read -0.124 C against 0.1 C.
A ring of pfet-starved stages with nfet switches straight to VSSA also left its balanced state,
but swung only 0.6 V at r3 and never crossed the restoring stage's thresholds.
The clean-clone run on commit 627a5df then missed ripple_shift at ss_cold (-0.589 C against 0.5 C,
with -0.434 C at tt and -0.369 C at ff_hot), where the ripple bench's quiet run, now on the same
2 ns step and 20 ns ceiling as the rippled one, read halves of +0.387 C. The row stands in the
pending list: the shift holds the ring's numerical wander as well as the ripple's effect, and the
two were not separated.

## jt_vco: the settled rows with the ring closed through its restoring stage

Three more attempts on supply_settled at ff_hot, each by hand on the supply bench's deck at 30 C
and 1.62 V (`signoff sim`, jt_ptat from its extraction), which reads -0.125 C against 0.1 C. A
charge tolerance of 1e-15 and 3e-16 C on the 10 ns ceiling took the period-to-period scatter from
0.078 to 0.053 % and the halves to -0.061 and -0.139 C, for 86 and 99 CPU s against 56. Ceilings
of 20 and 5 ns read +0.004 and -0.092 C in 57 and 73 s. Run to 240 us, 10 us averages of f_PTAT
still wandered by ±0.05 % after 40 us with either tolerance, so the halves of the 50 us window
scatter by about ±0.07 C with the solver's settings alone, and neither setting holds them inside
0.1 C. Started at the loop's settled VCTRL (486.2 mV against the preset's 488.6 mV) the same run
read -0.044 C, but still ran 1.9 % fast over its first 10 us and 0.8 % slow over the next 20, from
the open loop's other nodes. A ring with its first stage back on r3 and a quarter-unit starved leg
from CLKOUT into r1 left its operating point at VCTRL = VDDA (ring alone, ss, 0 C, 1.62 V, nominal
draw), where the ring on r3 alone stood still, but its periods scattered by ±4 ns on the 10 ns
ceiling, as with the first stage on CLKOUT, against ±1 ns for the ring on r3 alone, and the leg,
which opposes the stage until CLKOUT turns, lengthened the period by 12 %. None was taken:
supply_settled, conversion_settled, ripple_settled and ripple_shift stay in the pending list.

## jt_vco: the restoring stage's reference units carry supply ripple into the ring's period

The ripple bench at ss_cold (0 C, 1.62 V, `signoff sim`) reads a shift of -0.589 C with the ring
closed through its restoring stage, where the ring on r3 alone read -0.110 C on the same bench.
The rippled run's periods wander by ±1.5 % over tens of us, and its own halves read -3.16 C. On
jt_vco alone (ss, 0 C, 1.62 V, VCTRL 0.54 V, 100 mVpp at 12.5 MHz, charge tolerance 1e-17 C) the
ring's periods still wander by 2 %, so the wander is not numerical; without ripple the same run
holds them within ±0.05 %. With the reference's devices on a clean supply and everything else
rippled the slow wander goes and a ±1 % alternation from period to period stays; with the ring's
stages alone on a clean supply the wander stays. Under the ripple, which in this run also lifts
the mean supply by 50 mV, the reference's ng rises by 14 mV, about a third more current, and
settles over some 20 us,
and the restoring stage's four reference units put that into the period, which the ring on r3
alone never saw near lock. Decoupling pg, bp and ng with 50 fF to 1 pF, or feeding the reference
from VDDA through a 0.7 Mohm pfet and 1 pF, left ng's shift and the wander in place. Drivers on
four units of the ring's own current took the ripple bench to +0.333 C (halves -0.282 C) and
supply_settled at ff_hot to +0.048 C, but supply_shift at ff_hot rose from 0.885 to 0.991 C
against 1.0 C, as FPTAT's duty fell by 1.38 % from 1.62 to 1.98 V against 0.69 %, and vco_start at
ss_cold found one sample of 32 at 0 C that ran at about 6 MHz with r3 swinging 0.35 V at the top
VCTRL, where the thresholds close up at the ring's top current. Two units of each kind in each
driver read supply_shift of 1.010, 1.030 and 0.971 C at ff_hot, tt and ss_cold, and the rippled
run's own halves -3.51 C at ss_cold. Neither was taken.

The slow part is the reference's triode string. Its fourteen pfets of L 20 have their gates on
VSSA, so about a picofarad of gate capacitance hangs on its 10 Mohm, and a step or the rectified
mean of the ripple settles through it over some 20 us. On jt_vco alone under the same ripple
(ss, 0 C, 1.62 V, charge tolerance 3e-16 C) an ideal 9.8 Mohm resistor in its place held the
periods within ±0.01 % from the second period on, and two xhigh_po strips of W 0.35 and L 850 with
an estimated 60 fF at their joint held them within ±0.01 % from 15 us on, against a 2 % wander
with the string. In the loop the poly strips did not carry that over (`signoff sim`, jt_ptat
from its extraction): the ripple bench read shifts of -0.566, +0.672 and -0.418 C at tt, ss_cold
and ff_hot, the rippled runs' own halves still -2.23 to +0.73 C, and supply_shift rose to 0.942
and 0.948 C at tt and ff_hot, with supply_settled and supply_settled_high at +0.119 and +0.164 C
at ss_cold. So the reference is only one path from the ripple into the
loop. The ripple bench at ss_cold with jt_vco alone on a clean supply at the ripple's mean, the
other blocks rippled, read a shift of +0.050 C and rippled halves of -0.450 C; with jt_vco alone
rippled it read +0.422 C and -2.115 C (`signoff sim` on a copy of the top level, the triode
string in place). The path is therefore inside jt_vco, through something that the ring alone on
a VCTRL source does not show. Not taken.

## jt_vco and jt_ptat: supply ripple on their own rails

The ripple bench, read over every 50 us window from 50 to 170 us after the ripple begins and on a
2 ns ceiling (`signoff sim`, jt_ptat from its extraction), read -0.525 to +0.473 C at ss_cold with
the ring on VDDA, where 10 us averages of the rippled run swung by about ±1 %. jt_vco now runs from
its own rail behind 0.2 Mohm of poly and 4 pF of MIM. The 10 us averages then hold within about
±0.1 % after 50 us, and the windows read +0.13 to +0.45 C at ss_cold, but +0.22 to +0.68 C at tt
and +0.59 to +0.87 C at ff_hot, all eight windows beyond 0.5 C there. Twice the resistance, or
8.5 pF more of gate capacitance, moved ss_cold by less than 0.1 C, so the rest did not come from
jt_vco. At ff_hot, with one block at a time on an ideal supply, the windows read +0.65 to +0.70 C
with the converter clean, +0.62 to +0.89 C with the integrator clean, +0.61 to +0.86 C with the
FREF phase generator clean, and -0.09 to +0.22 C with jt_ptat clean: the core rectifies the ripple
into about 0.2 % more I_PTAT at ff_hot, which the ring's wander had hidden. An RC of 1 Mohm and
200 fF on the control gate read +0.16 to +0.55 C at tt and was not taken. jt_ptat now also runs
behind 0.2 Mohm and 4 pF at the top level, outside the drawn core. With both filters the windows
read +0.03 to +0.24 C at tt, -0.26 to +0.23 C at ss_cold and +0.34 to +0.57 C at ff_hot. The one
window beyond, 50 to 100 us at ff_hot, holds the tail of the converter's answer to the ripple's
onset, a swing of +1.9 % and then -0.9 % over the first 30 us that goes with the converter on an
ideal supply.
The clean-clone run on commit f4da259 read the same ripple figures, with the windows of the quiet
runs within 0.057 to 0.102 C, and ripple_shift and ripple_settled held at every corner. The halves
of the runs on the DC supply moved with the filters: conversion_settled now misses 8 of 18 values
(every ff_hot value, -0.109 to -0.213 C), supply_settled misses at ss_cold as well as ff_hot, and
supply_settled_high, met before, reads -0.107 C at tt. Why the ff_hot halves all fell was not
traced. The untrimmed spread fell from 3.24 to 2.54 % and the trimmed error of the 30 samples to
-2.26 to +1.98 C, one reading beyond 2.0 C where there were three.
