# Loop findings

Findings on the closed loop and on the probes that the whole-loop benches start from. Every
figure comes from the schematic (the cells' netlists with the top level's estimated wire loads).
The figures of the ripple section come from the ripple bench. The others come from experiment
decks on the same cells, with the benches' options and 100 ns ceiling on the time step: the
closed loop is the benches' fixture with 0 V ammeters added on I_PTAT, I_OUT, the integrator's two
copies and the boost switch; the open loop is the same circuit with VCTRL held by a source; the
clock-driven open loop has a pulse source in place of the ring on FPTAT. Unless a figure says
otherwise, it comes from the circuit with the converter's feedforward unit on VCTRL and the 0.6 pF
loop capacitor.

## Predicting the lock frequency from the open loop

### The probe that predicts the lock

The open loop predicts the closed loop's lock frequency to within 0.2 % at every corner and
temperature tried, provided that it has the top level's wire loads, that it starts from a settled
state, that it keeps the converter's feedforward current out of the measured current, and that it
averages over whole periods:

1. The open loop is the top level as drawn, wire loads included, with VCTRL held by a source at
   the present preset's VCTRL (where the ring's curve and the first probe put the formula's lock
   frequency), and the ring driving FPTAT, which keeps its duty cycle. The converter's
   feedforward pin (its VCTRL port) goes to a second source at the same voltage.
2. The present 160 us run from the supply ramp gives the preset's node voltages. A second
   open-loop run of 100 us then starts from them, at the same held VCTRL, from a DC supply.
3. The current that the circuit pushes into the holding source, I_hold, the converter's output
   current I_OUT and f_probe are averaged over the whole FPTAT periods between 60 and 100 us. The
   lock frequency is then

       f_lock = f_probe (1 + I_hold / (I_OUT/8))

   because the nfet copy's current I_OUT/8 grows in proportion to the packet rate, and the pfet
   copy's I_PTAT/7 does not depend on it. The charge per packet moves by 0.027 % over 0.34 to
   0.42 MHz (converter_charge at tt), and the held VCTRL's distance from the closed loop's mean
   (up to 2 mV) moves the copies by far less than that, so one point is enough.
4. The loop's VCTRL preset then follows from the ring's curve slope, as now, with f_lock in place
   of the formula's frequency.

The feedforward unit moves about an eighth of each packet's charge through VCTRL in a few
nanoseconds and takes it back over the period. On the holding source, the average of that
current over whole periods came out 0.34 and 0.49 nA off zero from the simulator's samples at tt
and 30 C (over 60 to 100 and 100 to 150 us), 9 and 13 % of the nfet copy's current, and at the
seven points the prediction from I_hold read 8 to 20 % high. On a source of its own it leaves
I_hold alone.

The table compares the prediction with the closed loop. The closed loop ran 250 us from the
present preset, with the benches' supply source (a 1 ns-edged pulse of zero amplitude, which
holds the time steps near a nanosecond) and time-step ceiling, and was averaged over the whole
periods between 150 and 250 us. Over the benches' own window, 100 to 150 us, it read within
0.014 % of that. The last column takes the two copies' currents from 0 V ammeters instead of
I_hold, f_probe times the pfet copy's current (with the boost switch's leakage) over the nfet
copy's, in a second run from the benches' supply source with the feedforward pin on VCTRL itself.

| Corner, temperature, supply | Closed loop | Probe as above, 60 to 100 us | Copies' ammeters, benches' source, 60 to 100 us |
|---|---|---|---|
| tt, 30 C, 1.8 V | 0.35809 MHz | +0.033 % | +0.037 % |
| tt, 0 C, 1.8 V | 0.32272 MHz | +0.004 % | +0.050 % |
| tt, 70 C, 1.8 V | 0.40591 MHz | -0.007 % | +0.033 % |
| ss_cold, 0 C, 1.62 V | 0.32608 MHz | -0.152 % | +0.019 % |
| ss_cold, 30 C, 1.8 V | 0.36191 MHz | -0.066 % | +0.063 % |
| ff_hot, 70 C, 1.98 V | 0.40151 MHz | +0.070 % | +0.028 % |
| ff_hot, 30 C, 1.8 V | 0.35380 MHz | -0.070 % | +0.009 % |

The probe's second run took 31 to 37 CPU s for its 100 us. With the benches' supply source, 150 us
took about 100 s, for a scatter of 0.06 % instead of 0.15 %: the DC source's larger time steps
most likely resolve FPTAT's edges and the held source's current less finely. Holding VCTRL through 10 Mohm
instead of a source, so that it ripples within the period as in the closed loop, did no better
(-0.33 to +0.11 %).

Neither a shorter average nor the probe from the ramp alone is enough. Averaged over 10 to 40 us
of the second run, the prediction fell 0.4 to 1.0 % low, because the converter's X was still
settling. The run from the ramp with the wire loads, averaged over its last whole periods, gave
-1.6 to +0.8 % over 150 to 160 us, -0.6 to +3.3 % over 120 to 160 us, and up to +0.25 % over 200
to 260 us (ss_cold, 0 C), since X comes down from about 0.93 V after the ramp and reaches VREF only
near 120 us at ff_hot, 70 C. These two figures come from the circuit before the feedforward unit,
with the loop capacitor at 1.2 pF.

### What the prediction does not change

A preset from the predicted lock did not shorten the closed loop's settling. At the seven points,
closed loops of 150 us started from the present preset and from one with VCTRL moved to the
predicted lock and a, r, g and x taken from the end of the probe's second run. Between the halves
of 50 to 100 us, f_PTAT rose by +0.13 to +0.26 C from the present preset and by +0.16 to +0.30 C
from the new one; over the benches' window, 100 to 150 us, the halves were -0.064 to +0.038 C and
+0.019 to +0.085 C. The slow part after the start is the converter's X: at ff_hot and 70 C it
stood 0.5 mV above its final 0.6004 V over 10 to 50 us and returned by 70 to 90 us, while VCTRL
stayed within 0.2 mV of its final value from 10 us on. A preset within 0.2 % therefore saves no
settling time on this circuit; it keeps the loop's first periods near the lock.

### Cause of the open loop's 4.5 % offset

The design review found that, at tt and 30 C, the open loop's two currents on VCTRL balanced at
0.374 MHz, while the closed loop locked at 0.358 MHz. The open-loop probe leaves out the top
level's wire loads, and one of them, 6 fF on C1TOP, is charged to X and emptied on every packet,
as C1 itself is. The probe's converter therefore draws about 4.3 % less charge per period than
the one in the loop, and the balance lies 4.5 % higher. At tt, 30 C:

| Run, 150 us from the probe's state, VCTRL held at 0.5156 V, balance from the copies' ammeters | Balance | Against the closed loop |
|---|---|---|
| open loop without the top level's wire loads (as the probe is built) | 0.37418 MHz | +4.49 % |
| open loop with all the wire loads | 0.35818 MHz | +0.03 % |
| the same two before the feedforward unit (loop capacitor 1.2 pF), against a lock of 0.35830 MHz | 0.37441, 0.35830 MHz | +4.50, +0.00 % |
| open loop before the feedforward unit with every wire load except the 6 fF on C1TOP | 0.37443 MHz | +4.50 % |

The other candidates each move the lock by 0.3 % or less. These runs come from the circuit before
the feedforward unit, with the loop capacitor at 1.2 pF, where the closed loop locked at
0.35830 MHz at tt and 30 C:

| Candidate | Run at tt, 30 C | Effect on the lock |
|---|---|---|
| duty cycle of FPTAT | clock-driven open loop with all wire loads, 1 ns edges, 50 % duty against the ring's 42.7 % | -0.27 % at 50 %, +0.00 % at 42.7 % |
| edge shape of FPTAT | the same at 42.7 % duty with 60 ns edges | -0.12 % (the slow edges move the duty at mid-supply to 44.8 %) |
| ripple on VCTRL within a period | open loop held at the closed loop's mean VCTRL, 0.51381 V | balance -0.04 %; the ring runs at 0.35794 MHz, 0.10 % below the closed loop's mean frequency |
| integrator copies against VCTRL | the same run against the one held at 0.5156 V | -0.04 % against -0.03 % |
| leakage of the boost switch xsbs | closed loop with xsbs taken out | -0.04 % (1.3 pA against 3.74 nA in each copy) |
| averaging over a fixed 10 us | the probe from the ramp, 150 to 160 us | -1.6 to +0.8 % at the seven points |

A longer FPTAT pulse leaves C1 on X for longer while the pass device refills X, so each packet
carries a little more charge: about 0.04 % more for each percent of duty. A clock of 50 % duty
therefore balances 0.27 % low against the ring. The mismatch spread bench's open loop has such a
clock and no wire loads, so its lock at the nominal draw should sit about 4.2 % above the closed
loop (+4.5 % for the wire load, -0.27 % for the duty); that bench was not run here.

With the feedforward unit, VCTRL ripples more within the period, and the closed loop's duty at tt
and 30 C is 43.3 % against the held open loop's 42.7 %. By the figure above that is worth about
+0.03 %, the size of the copies' column in the first table.

### The formula against the closed loop

The formula with the measured V_R and charge per period gives 0.3614 MHz at 30 C, 0.86 % above the
closed loop at tt before the feedforward unit (0.3583 MHz), and 0.93 % above it after (0.3581 MHz).
In the closed loop at tt and 30 C before the feedforward unit, I_PTAT is 26.21 nA, which is V_R
(49.95 mV) times f_ref times an effective C2 of 524.7 fF, and each packet carries 83.61 fC. The effective
ratio C2 Vref/q is therefore 3.766, where the formula takes 4/1.053 = 3.799: the formula's lock
sits high by the difference, 0.88 %. Capacitances that the two figures do not count are C2's
wire load (5 fF) and switch junctions, and the 3 fF wire load on C1TOP inside jt_ptat, which the
converter_charge bench does not have; runs have not separated them. The formula is a check, not a
preset.

## Periods without a PHI1F pulse under ripple

Under 100 mVpp of supply ripple at 12.5 MHz, the ripple bench at ff_hot (70 C, 1.98 V) counted
one FPTAT period without a PHI1F pulse (ripple_runts, extra_edges = 1), both before the converter's
feedforward unit and after it; after it, the quiet run beside it counted one as well. The waveforms
show that the circuit made no runt and swallowed no pulse; the count is an artefact of matching
pulses to periods at the window's edges.

- In all four runs (quiet and ripple, before and after the feedforward unit), each FPTAT rising
  edge between 20 and 148.5 us has exactly one PHI1F rising edge within half a period of it, with
  both taken at 0.5, 0.99 or 1.5 V. PHI1F's pulses are 0.94 to 1.10 us wide, and the shortest FPTAT
  period in the window is 0.996 of the mean.
- FPTAT rises slowly (10 to 90 % in 43 to 91 ns), and the input stage of jt_phases trips below
  mid-supply, so PHI1F's rising edge sits from -4.6 to +2.5 ns around FPTAT's crossing of VDDA/2
  under ripple (-2.0 to +0.9 ns in the quiet runs).
- The count takes the FPTAT periods between the first and last edges inside 100 to 150 us
  (19 periods) less the PHI1F edges inside the same span. In the ripple run before the
  feedforward unit, the first FPTAT edge, at 102.0187 us, had its PHI1F edge 1.1 ns earlier, at
  102.0175 us, so that pulse fell outside the span, while the last FPTAT edge's pulse came 0.9 ns
  after it and fell outside as well. The count was therefore 19 - 18 = 1. Inside the window, four
  periods read no pulse and three read two, for the same reason. The runs after the feedforward
  unit fail the same way: their first PHI1F edges lead by 0.3 and 0.4 ns, their last ones lag.

The count should give each PHI1F pulse to the FPTAT edge nearest to it, which is the same as
counting the PHI1F rising edges from half a mean period before the first FPTAT edge to half a mean
period before the last, as the ripple bench now does. That count gives 0 in all four runs. Any offset between the two edges that
stays well inside half a period (1.2 us) then reads correctly.

## Ripple shift against the ratio 2/5 of f_ref

The ripple bench at ff_hot (1.98 V) was run at six temperatures that put the quiet loop from
3 % below to 3 % above 2/5 of f_ref (`signoff sim signoff/jewel_therm.toml ripple --corner ff_hot
--at temp=T`, schematic, on the circuit with the converter's feedforward unit and the 0.6 pF loop
capacitor, before the exchange of its pass and copy pairs, and with the loop's preset and 100 us
settle of that time). The 70 C point is the bench's own; a 400 us run of the same pair from the same
preset gave the same figures over the bench's window.

| Temperature | f_quiet against 2/5 f_ref | f_quiet (MHz) | f_ripple (MHz) | shift | halves, quiet | halves, ripple |
|---|---|---|---|---|---|---|
| 58.5 C | -3.07 % | 0.38774 | 0.38749 | -0.21 C | +0.010 C | +0.386 C |
| 65.3 C | -1.04 % | 0.39585 | 0.39537 | -0.42 C | +0.037 C | +0.543 C |
| 68.7 C | -0.03 % | 0.39990 | 0.39947 | -0.37 C | +0.137 C | +0.666 C |
| 70.0 C | +0.37 % | 0.40150 | 0.40051 | -0.85 C | -0.027 C | +0.359 C |
| 72.1 C | +1.00 % | 0.40401 | 0.40320 | -0.69 C | +0.002 C | +0.371 C |
| 79.0 C | +3.10 % | 0.41240 | 0.41130 | -0.94 C | +0.016 C | +0.835 C |

The shift does not follow the distance to the ratio. It is smallest 3 % below it and largest 3 %
above it, it rises with temperature, and the point on the ratio reads less than its neighbours
above. The ripple run's halves stand at 0.36 to 0.84 C at every point, so no point had settled.
The shift is therefore not a pull between the FREF and FPTAT domains, and no cut of the f_ref
content in the FPTAT domain was made on this evidence. The one sign of the ratio is the quiet run
on it, whose halves read 0.137 C against 0.1 C, as the conversion at tt does within 0.03 % of the
same ratio.

The bench starts its ripple run from the quiet run's preset, so the ripple is switched on at
t = 0, and the shift is what is left at 100 to 150 us of the loop's answer to that switch.
Averaged over four periods, f_PTAT under ripple runs 6.6 to 7.2 % above the quiet run over the
first 20 us, falls to 2.1 to 2.6 % below it at 40 to 60 us, and recovers from there with the
loop's time constant (about 24 us at ff_hot and 70 C) at every temperature of the table. The
400 us run at 70 C, with the nodes saved, gives the parts of that answer (ripple run less quiet
run, averages over 10 us):

| Window | f_PTAT | VCTRL | X | G | IPTAT line | IBIAS line | r |
|---|---|---|---|---|---|---|---|
| 10 to 20 us | +7.2 % | +2.4 mV | +4.9 mV | +15.4 mV | +5.9 mV | +6.3 mV | -1.9 mV |
| 40 to 50 us | -2.4 % | -5.2 mV | +2.7 mV | +18.0 mV | +1.5 mV | +1.3 mV | -0.5 mV |
| 100 to 110 us | -0.5 % | -3.8 mV | -0.3 mV | +16.3 mV | +0.1 mV | +0.7 mV | 0.0 mV |
| 200 to 400 us | | -3.5 mV | +0.1 mV | +16.2 mV | +0.05 mV | +0.7 mV | 0.0 mV |

- The ring runs about 4 % faster under ripple at a held VCTRL, which the loop takes up with 3.5 mV
  less VCTRL, and which sets the first 20 us.
- The converter's pass device rectifies the ripple between its source on VDDA and its gate G,
  which C_m holds to X. The amplifier lowers its gate drive by 16 mV, and until it has, the
  surplus current lifts X by up to 6.7 mV, which lowers f_PTAT through the feedforward unit.
- The PTAT core is knocked at the switch: r falls by up to 2.1 mV (4 % of V_R) within 9 us and
  the IPTAT line rises by up to 8 mV, and both recover over about 60 us.
- Settled, over 150 to 400 us, the shift is -0.09 C (-0.065 C over 200 to 400 us), with the
  ripple run's halves at +0.06 C.

The core's knock comes from the bench's start, not from the ripple. The bench's pulse sits at its
low level at t = 0, 50 mV below the supply at which the open-loop probe took the presets, so every
preset node that follows VDDA (the core's mirror gate b and cascode bias vcp, and the converter's
G) starts with 50 mV too little gate drive, and the core's current drops until its own loop has
restored b. A variant of the bench in which the ripple starts from the mean supply (the pulse
split into a rise from VDDA's mean at t = 0 and a fall below it at 40 ns, so that the waveform is
the bench's from 1 ns on) leaves the core alone: r stays within 0.02 mV and the IPTAT line within
0.2 mV of the quiet run from the first microsecond, while X still rises by up to 13 mV over the
first 20 us, until G has moved, and is back within 0.2 mV by 50 us (ff_hot, 70 C). Its quiet run is
the bench's own, in a launch of its own (ripple pair, schematic, 100 us settle and the 50 us
window):

| Corner | shift, bench | shift, ripple from the mean supply | halves of that ripple run |
|---|---|---|---|
| tt, 27 C, 1.8 V | -0.29 C | -0.08 C | -0.34 C |
| ss_cold, 0 C, 1.62 V | -0.25 C | +0.01 C | -0.02 C |
| ff_hot, 70 C, 1.98 V | -0.85 C | +0.02 C | -0.12 C |

The ring's 4 % and X's rise are still in that start, and settle inside the 100 us. The ripple
run's halves stay larger than the quiet run's even when settled, 0.06 to 0.4 C over 25 us, so the
50 us window carries a scatter of about 0.1 C. The likely source is the ripple's phase at each C1
packet, which drifts from period to period (12.5 MHz is 31.13 periods of f_PTAT at ff_hot and
70 C); X at the packets' end scatters by 1.4 mV rms under ripple at a fixed clock. A
first cut of that variant, with the ripple written as a repeating PWL source, ran both its quiet
and its ripple run with f_PTAT's period stretched from 2.4 to 5 us for four periods near 10 us at
ff_hot, and its ripple run at tt for three, which the pulse sources never did, so the variant uses
two pulse sources in series.

The old loop, before the feedforward unit, read +0.013 C with the same start; it has not been run
again, so how its output copy's C_X dX/dt answered the core's knock is not known.

On the present circuit, with the converter's pass and copy exchange and the loop's 70 us settle
and every node of jt_ptat preset, the bench reads -0.98 C at tt, -0.47 C at ss_cold and -1.04 C
at ff_hot, with the ripple runs' halves at +1.02, +0.54 and +1.40 C. The same pairs with the
ripple started from the mean supply read +0.09, +0.09 and +0.20 C; their quiet runs are the
bench's (-0.020, -0.039 and -0.033 C halves). Over 10 us windows at ff_hot the mean-start ripple
run stands 4.8 % above the quiet run over the first 10 us, 2.0 % at 10 to 20 us and within 0.5 %
from 20 us on. The rest of the start is the ring's own speed-up under ripple, +5.5 % at a held
VCTRL (jt_vco with jt_phases as load, ff_hot, 70 C); a 0.2 pF MIM unit from the ring reference's
gate line pg to VDDA left it at +6.1 %, so the reference's gate line does not carry it. The
README's Supply ripple section gives each block's own figure under the ripple.

The loop module's pulsed supply now starts at vdd, with a second source that lifts the pulse by
half its swing over its first 1 ns rise. The ripple bench on the present circuit, whose
integrator copy units have grown, then reads +0.14 C at tt, +0.33 C at ss_cold and +0.27 C at
ff_hot, with the quiet runs' halves at -0.011, +0.075 and +0.030 C, the ripple runs' halves at
-0.20, -0.24 and -0.37 C, and no FPTAT period without a PHI1F pulse (ripple, schematic).

## Wander of f_PTAT beside 2/5 of f_ref at tt

The conversion at tt was run with f_PTAT 0.15 % below 2/5 of f_ref (65 C) and 1.35 % below it
(61 C), on the present circuit (`signoff sim signoff/jewel_therm.toml conversion --corner tt --at
temp=T`, schematic, DC supply and 70 us settle).

| Point | f_PTAT | trimmed error | halves of the point | halves of the trim |
|---|---|---|---|---|
| tt, 65 C | 0.39940 MHz | +0.30 C | -0.102 C | -0.010 C |
| tt, 61 C | 0.39462 MHz | +0.26 C | +0.009 C | -0.010 C |

The point beside the ratio misses conversion_settled by 0.002 C and the one 1.35 % away holds
its halves within 0.01 C. The same 65 C point, run from the same probe as a quiet loop to 220 us
with its nodes saved, gives the same f_PTAT (0.399398 MHz) and halves (-0.102 C) over 70 to
120 us, and +0.016 and +0.004 C over 120 to 170 and 170 to 220 us. The miss is one dip, -0.04 %
over four periods near 111 us and back within 0.015 % by 121 us. Averaged over blocks of four
periods, the ring's own reference moves with f_PTAT in the same block (jt_vco's ng by -0.037 mV
and pg by +0.092 mV at the dip, correlation with f_PTAT +0.80 and -0.80 over 30 to 220 us), VCTRL
follows one and two blocks later (+0.28 and +0.40), G and X answer the packet rate (-0.70 and
-0.37 in the same block), and the IPTAT line stays within 0.002 mV, so the PTAT core takes no
part. At ss_cold and 70 C (f_PTAT 2.5 % above the ratio, quiet loop to 200 us on the circuit
before the pass and copy exchange) pg and ng correlate with f_PTAT by -0.82 and +0.66 in the same
block as well, and that run's halves over 100 to 150 us were +0.036 C. The node that moves first
is therefore the ring's reference, which is none of X, G, VCTRL and I_PTAT. The f_ref phase of
every fourth FPTAT edge drifts steadily through the dip (0.288 to 0.322 of a period), so the ring
does not lock to f_ref there. What moves the reference is not found, and the path is not mended.

A 0.2 pF MIM unit from pg to VDDA, by the rule for a pfet gate line whose two sides do not share a
source, did not mend it: the same 65 C run read halves of +0.116 C over 70 to 120 us and -0.001
and +0.025 C over the next two windows, with ng and pg still moving with f_PTAT (+0.71 and -0.59
in the same block). It was not kept.

On the present circuit the bench's start knocks the core as before: at ff_hot the ripple run's r
stands 1.46 mV below the quiet run's at 8 to 10 us and the IPTAT line 4.5 mV above it, and both
are back within 0.1 mV by 100 us (ripple pair at ff_hot with the nodes saved).

## Run cost

### DC supply against the zero-amplitude pulse

Every whole-loop run without ripple had a 12.5 MHz pulse of zero amplitude on its supply, whose
1 ns edges put a breakpoint every 40 ns and hold the time steps near a nanosecond. The runs
without ripple now have a DC supply behind the same 10 ohm; the ripple bench keeps the pulse on
both its runs, so that its quiet run and its ripple run share the same time steps.

On a DC supply the time steps grow until the solver rejects them, and the 100 ns ceiling that
suited the pulsed supply no longer holds f_PTAT. Single runs of the conversion's trim (tt, 30 C,
1.8 V, 150 us from the same preset, by hand on the deck that the conversion bench writes) gave:

| Supply, ceiling on the time step | f_PTAT over 100 to 150 us | Halves | Scatter of one period's frequency | CPU |
|---|---|---|---|---|
| pulse, 100 ns (the benches before) | 0.358092 MHz | -0.019 C | 0.022 % | 107 s |
| DC, 100 ns | 0.357733 MHz | -0.117 C | 1.03 % | 61 s |
| DC, 100 ns, trtol 1 | 0.357773 MHz | +0.599 C | 0.34 % | 107 s |
| DC, 100 ns, chgtol 1e-16 | 0.357764 MHz | +0.083 C | 0.17 % | 122 s |
| DC, 100 ns, trapezoidal rule | 0.357759 MHz | -0.655 C | 0.82 % | 31 s |
| DC, 10 ns | 0.357707 MHz | +0.047 C | 0.014 % | 71 s |

The loop runs on the DC supply therefore take a 10 ns ceiling, which costs about 0.7 times the
pulsed run and scatters less. The conversion at tt (`signoff sim` at 0 and 70 C, 1.8 V,
schematic) then gave, against the pulsed code's figures of the closing sign-off:

| Figure | pulsed supply | DC supply, 10 ns | change |
|---|---|---|---|
| trimmed error at 0 C | +0.05 C | +0.007 C | -0.04 C |
| trimmed error at 70 C | +0.45 C | +0.524 C | +0.07 C |
| halves at 0 C | -0.048 C | +0.028 C | +0.08 C |
| halves at 70 C | +0.030 C | -0.004 C | -0.03 C |
| halves of the trim, 30 C | -0.019 C | +0.047 C | +0.07 C |
| f_PTAT of the trim | 0.3581 MHz | 0.35771 MHz | -0.11 % |
| CPU of the launch (GNU time, user and system) | 273 s (a third of 819 s) | 301 s at 0 C, 301 s at 70 C | |

The change misses the 0.02 C asked of the trimmed error, because neither run is settled in its
time step. The same two-run deck at 70 C (trim and point, by hand) gave f_PTAT 0.358095 and
0.405907 MHz on the pulsed supply (trimmed error +0.48 C), 0.358076 and 0.405899 MHz on the
pulsed supply with a 10 ns ceiling (+0.49 C), 0.357707 and 0.405524 MHz on DC at 10 ns (+0.52 C)
and 0.358730 and 0.406551 MHz on DC at 2 ns (+0.41 C, 274 s for the two runs). The loop's
f_PTAT moves by 0.3 % between the 10 and 2 ns ceilings, and the trimmed error at 70 C by about
0.1 C over the four settings, so the benches' figures carry a numerical part of that size.
The two conversion launches above ran beside other sims on the shared machine, which is why they
cost more than the pulsed launches of the closing sign-off; the single runs of the first table ran
two at a time under the same load.

### The mode that sets the settle

The slow part of the settle is the loop's own pole on VCTRL (tau_L, 19 us at tt and 30 C), which
the start excites in two ways: the core's nodes that the preset left to the operating point start
I_PTAT low, and VCTRL starts away from the lock. The converter's X adds an excursion of its own
regulator, a dip and an overshoot of about half a millivolt, which lasts 40 to 50 us. The
figures come from a closed loop at tt, 30 C and 1.8 V, run for 120 to 250 us on the DC supply
with the 10 ns ceiling, from the benches' probe: an experiment deck with the power bench's
fixture and a 0 V ammeter on I_PTAT, whose nodes VCTRL, X, G, xptat.r and I_PTAT are averaged
period by period. Each entry gives, over a 10 us bin from the start, f_PTAT in C, VCTRL and X in
mV and I_PTAT in %, each against its mean over 95 to 120 us.

| Start | 0 to 10 us | 20 to 30 us | 40 to 50 us | 60 to 70 us | 80 to 90 us |
|---|---|---|---|---|---|
| the preset before: six core nodes, VCTRL 1.84 mV above the lock | +13.3, +1.53, -0.88, -0.69 | +1.12, +0.25, +0.24, -0.30 | -0.13, -0.03, +0.53, -0.11 | -0.14, -0.03, +0.11, -0.07 | -0.03, -0.01, -0.02, +0.10 |
| six core nodes, VCTRL at the lock | +6.3, +0.22, -0.15, -0.56 | -1.00, -0.19, +0.21, -0.31 | -0.71, -0.14, +0.14, -0.11 | -0.30, -0.06, -0.03, +0.07 | -0.11, -0.02, -0.03, -0.08 |
| the same, X and G at the loop's means | +6.4, +0.23, -0.30, -0.56 | -0.97, -0.18, +0.12, -0.30 | -0.70, -0.14, +0.14, -0.11 | -0.34, -0.06, -0.02, +0.07 | -0.06, -0.02, -0.04, -0.08 |
| all sixteen nodes inside jt_ptat, VCTRL at the lock | +5.5, +0.07, -0.11, +0.02 | -0.37, -0.05, +0.11, -0.00 | -0.04, -0.01, +0.04, -0.01 | +0.01, -0.00, -0.01, +0.04 | -0.01, +0.00, -0.00, -0.06 |
| all sixteen, VCTRL 1.84 mV above (the probe at a 100 ns ceiling) | +12.5, +1.38, -0.83, -0.07 | +1.81, +0.38, +0.15, +0.01 | +0.50, +0.10, +0.43, -0.00 | +0.13, +0.02, +0.12, -0.02 | +0.06, +0.01, +0.01, +0.04 |
| all sixteen, VCTRL at the ring curve's hold, 1.0 mV above | +9.4, +0.79, -0.51, -0.05 | +0.79, +0.18, +0.14, -0.05 | +0.25, +0.05, +0.26, +0.05 | +0.05, +0.01, +0.06, -0.13 | +0.01, +0.01, -0.00, +0.08 |

I_PTAT's scatter of about 0.1 % from bin to bin is the f_ref ripple on the core seen through
FPTAT's periods. The preset before took a, b, r, the top of C2 and the cascode biases from the
probe and left d1, d2, the cascodes' sources, the mirror's nodes and the start-up node to the
operating point, and I_PTAT then started 0.5 to 0.7 % low for 20 to 30 us. X and G at the loop's
own means change nothing, so their preset from averages is not the cause. With every node inside
jt_ptat preset, I_PTAT starts within 0.1 %, and what is left is VCTRL's distance from the lock:
an error e0 in f_PTAT decays as e0 exp(-t/tau_L), so a start 3 % off needs about 5.7 tau_L to reach
0.01 % (0.03 C), and one at the lock settles within 0.05 C in about 40 us.

The open loop's ring frequency at the held VCTRL sets that distance. On the probe's 100 ns ceiling
the ring ran slower than in the loop, and the correction put VCTRL 1.84 mV above the lock at tt
and 30 C; on the loop's 10 ns ceiling the correction lands on the formula's lock, about 1 % above
the loop's, 0.6 mV above it. The probe from the ramp (the same point, run to 300 us) shows why the
probe is 160 us long: the supply ramp leaves X 0.33 V above VREF, and packets drain it at about
6 mV/us until it crosses near 78 us, after which it rings with X's own regulator, 0.5 mV off at
150 us and within 0.07 mV from 170 us. The core's r and a are within 0.1 mV of their final values
from about 80 us.

### The benches' cut

The whole-loop benches now take the DC supply with its 10 ns ceiling, preset every node inside
jt_ptat, start VCTRL at the ring curve's hold and settle for 70 us. The conversion at tt and 70 C
(`signoff sim` of the point, the trim beside it, schematic) ran with the pulsed code of the closing
sign-off and with this code side by side, on the converter before its pass and copy pairs were
exchanged:

| Figure | pulsed code | this code | change |
|---|---|---|---|
| trimmed error at 70 C | +0.452 C | +0.471 C | +0.019 C |
| halves at 70 C | +0.030 C | +0.041 C | +0.011 C |
| halves of the trim, 30 C | -0.019 C | +0.016 C | +0.035 C |
| f_PTAT of the trim | 0.35809 MHz | 0.35775 MHz | -0.09 % |
| ring probe, open-loop probe, loop (wall time of each launch) | 46, 100, 202 s | 29, 99, 112 s | |
| CPU of the launch (GNU time, user and system) | 349 s | 242 s | 0.69 times |

At 0 C the same code gave a trimmed error of +0.002 C and halves of -0.017 C, against +0.05 and
-0.048 C for the pulsed code in the closing sign-off: -0.05 and +0.03 C. The trimmed error at 0 C
therefore moves by more than the 0.02 C asked, by the same amount as with the DC supply alone;
the runs of the first table show that the pulsed figure itself carries a numerical part of that
size. The machine's load stood near 7 on its 8 cores through these runs, and a point cost 121 s
of CPU, against 175 s for the pulsed code under the same load. A point's CPU now splits into about
15 s for the ring's curve, 50 s for the 160 us open loop and 55 s for the 120 us loop.


## First conversion on the extracted core

One conversion at tt and 70 C with jt_ptat taken from its Magic extraction (a copy of the project
whose configuration gave jt_ptat its layout and whose jt_ptat schematic lost its eight wire-load
capacitors; `signoff sim` of conversion) read a trimmed error of -1.41 C against +0.45 C on the
schematic, with the window's halves at -1.21 C on the point and +0.30 C on the trim. f_PTAT
swung by about ±1 C with a period near 40 us through the whole run, on the trim and on the
point, where the schematic settles within 0.1 C. That period is the beat of 8 f_PTAT against
3 f_ref at 0.378 MHz (25 kHz). The extraction put 4.8 fF between c2top and c1top, where the met4
ring that joined the C2 units ran in the lanes round C1 and C1 left on met5 above them: C1 takes
a packet at every FPTAT period and C2 at every f_ref period, so the coupling put f_ref's charge
into the FPTAT loop.

The layout now keeps the two nets apart (jewel-therm overview, section Layout): a vssa ring fills
the lanes round C1, the C2 units join on met5 over three corner dummies, and C1 leaves at
45 degrees through the fourth corner. The extraction leaves 0.27 fF between c1top and c2top. The same conversion on it
reads a trimmed error of +0.39 C, with halves of -0.011 C on the point and -0.073 C on the trim
(schematic: +0.45 C, -0.015 C and -0.067 C). f_PTAT's means over two periods stay within -0.10 to
+0.14 C on the point through the window (70 to 120 us), and the 40 us swing is gone, so the
coupling was the path.

At 0 C a smaller beat stays. The same conversion at tt and 0 C on the extraction reads +0.19 C,
with halves of +0.34 C on the point, which misses conversion_settled's ±0.1 C; the schematic core
on the same commit reads -0.03 C with halves of -0.036 C on the point. The point's means over two
periods swing between -0.23 and +0.26 C through the window with a period near 75 us, the beat of
3 f_PTAT against f_ref at 0.338 MHz (13 kHz), where the schematic stays within -0.04 to +0.05 C.
The 0.27 fF left between c1top and c2top accounts for it: the schematic core with a 0.27 fF
capacitor added from c1top to c2top (an experiment, not a circuit change) swings between -0.14 and
+0.14 C with the same beat at its 0.340 MHz (a 49 us period), and reads halves of -0.156 C on the
point. Inside jt_ptat's extraction c1top couples to nothing else but vssa and 4 aF of vdda; c2top's
other couplings (1.0 fF to r, about 0.1 fF each to a, b, vcn and vdda) all carry f_ref alone. The
beat at 1/3 of f_ref is the lowest-order product, and the loop filters its 75 us period less than
70 C's 7-against-3 product, so the coupling has to fall well below 0.1 fF for the 0 C point.

The lanes beside C1 were widened from 2 to 6 um, which leaves 0.005 fF between c1top and c2top
(jewel-therm overview, section Layout). On that extraction (`signoff sim` of conversion on commit
4ba7810, where every bench that holds jt_ptat takes its extraction) the runs read:

| Corner and point | trimmed error | halves, trim | halves, point |
|---|---|---|---|
| tt, 0 C | -0.030 C | -0.045 C | -0.026 C |
| ss_cold, 70 C | +0.029 C | +0.026 C | +0.102 C |

The beat at 0 C is gone. The point at ss_cold and 70 C still misses conversion_settled by 0.002 C,
where the schematic core read +0.160 C with the same probes; that is the wander after lock, not
the coupling.
