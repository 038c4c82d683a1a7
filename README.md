# jewel-therm

jewel-therm is a temperature-sensor macro for a wearable skin-patch SoC on SKY130. It is a
frequency-locked loop whose output f_PTAT, near 0.36 MHz at 30 C, is proportional to absolute
temperature. A window counter reads f_PTAT against the 1 MHz reference clock, and a gain word
written once at 30 C scales the count to kelvin. The analog core is hand-written SPICE on the
kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1.

```
            FREF                                           FPTAT
             |                                               ^
       +-----v-----+  PHI1R    +---------+                   |
       | jt_phases |---------->| jt_ptat |---- C1TOP ----+   |
       +-----------+  PHI2R    +---------+               |   |
                                 |     |                 |   |
                           IPTAT |     | IBIAS           |   |
                                 v     v                 v   |
                     +---------------+  IOUT  +--------------+  PHI1F  +-----------+
                     | jt_integrator |<-------| jt_converter |<--------| jt_phases |
                     +---------------+        +--------------+  PHI2F  +-----------+
                             |                  |        ^ VREF            ^
                             | VCTRL <----------+                          |
                             v                                             |
                        +--------+  CLKOUT                                 |
                        | jt_vco |-----------------------------------------+---> FPTAT
                        +--------+
```

## Results

Every figure below comes from the clean-clone sign-off run of .ci/run on commit f4da259 (its
spec/values.csv), with the bench named beside it. The view says which netlist made it: in a bench
that holds jt_ptat the core is its Magic extraction (section Layout) and the other blocks are
hand-written schematics with junction areas and estimated wire loads ("extracted core"); the
other benches run schematics alone. The model's rows compare the model with the extracted core.
Rows that miss stand in signoff/pending with their figures; the datasheet (doc/datasheet.md)
gives every row at each corner.

| Figure | tt | ss_cold | ff_hot | Bench | View | Limit |
|---|---|---|---|---|---|---|
| f_PTAT at 30 C, 1.8 V (MHz) | 0.3736 | 0.3781 | 0.3686 | conversion | extracted core | 0.31 to 0.41 at tt |
| f_PTAT at 0 and 70 C (MHz) | 0.3366, 0.4231 | 0.3407, 0.4280 | 0.3320, 0.4176 | conversion | extracted core | 0.25 to 0.50 |
| trimmed error at 0 and 70 C, 1.8 V (trim at 30 C, 1.8 V) | -0.05, +0.13 C | +0.09, +0.06 C | -0.15, +0.32 C | conversion | extracted core | ±2.0 C (±1.0 C stretch) |
| trimmed error at 0 C, 1.62 and 1.98 V | -0.48, +0.48 C | -0.37, +0.59 C | -0.70, +0.39 C | conversion_supply | extracted core | ±2.0 C |
| trimmed error at 70 C, 1.62 and 1.98 V | -0.23, +0.49 C | -0.53, +0.45 C | -0.09, +0.69 C | conversion_supply | extracted core | ±2.0 C |
| halves of the window at 0, 30 and 70 C | -0.056, -0.041, +0.047 C | -0.169 (missed), -0.034, +0.120 (missed) C | -0.109, -0.170, -0.213 C (missed) | conversion | extracted core | ±0.1 C |
| supply shift, 1.62 to 1.98 V at 30 C | +0.81 C | +0.85 C | +0.87 C | supply | extracted core | ±1.0 C |
| halves at 1.62 and 1.98 V | +0.052, -0.107 (missed) C | +0.113 (missed), -0.048 C | -0.190 (missed), -0.068 C | supply | extracted core | ±0.1 C |
| ripple shift, 100 mVpp at 12.5 MHz, 70 to 120 us | +0.04 C | -0.06 C | +0.37 C | ripple | extracted core | ±0.5 C |
| ripple shift over every 50 us window from 50 to 170 us | +0.03 to +0.24 C | -0.26 to +0.23 C | +0.34 to +0.57 C (missed, 1 of 8) | ripple | extracted core | ±0.5 C |
| spread of the quiet run's windows | 0.102 C | 0.057 C | 0.090 C | ripple | extracted core | 0.2 C |
| FPTAT periods without a PHI1F pulse under ripple | 0 | 0 | 0 | ripple | extracted core | 0 |
| halves of the quiet run's window | -0.052 C | +0.060 C | -0.049 C | ripple | extracted core | ±0.1 C |
| start-up from the supply ramp, 0 and 70 C | 166, 233 us | 192, 233 us | 133, 235 us | startup | extracted core | 400 us |
| loop overshoot on a 40 mV step of VREF | 8.5 % | 13.5 % | 5.8 % | loop_step | extracted core | 25 % |
| analog core power, 27 C, 1.8 V | 0.975 uW | | | power | extracted core | 1.1 uW at tt |
| regulator overshoot | 3.1 % | 2.0 % | 4.1 % | regulator_step | schematic | 25 % |
| PTAT start-up, 0 and 70 C | 57, 59 us | 36, 55 us | 66, 71 us | ptat_startup | extracted core | 100 us |
| V_R/T at 0 and 70 C against 30 C | +0.067, -0.000 % | +0.104, -0.027 % | +0.019, +0.032 % | ptat_vr | extracted core | ±0.11, ±0.09 % |
| V_R at 1.62 and 1.98 V against 1.8 V | -0.042, +0.040 % | -0.038, +0.033 % | -0.051, +0.046 % | ptat_vr | extracted core | ±0.1 % |
| charge per period over C1 Vref, drift over 0.34 to 0.42 MHz and 0 to 70 C | 0.032 % | 0.030 % | 0.043 % | converter_charge | schematic | 0.1 % |
| exchange toggle's time between a quarter and three quarters of the supply, 0 to 70 C | 0.014 % | 0.019 % | 0.010 % | converter_charge | schematic | 1 % |
| junction leakage at 70 C on r, VCTRL and X, of each node's current | 0.021, -0.004, -0.000 % | 0.018, -0.004, -0.000 % | 0.024, -0.005, -0.000 % | leakage | extracted core | ±0.05 % |
| non-overlap gap | 4.9 ns | 8.5 ns | 3.2 ns | phases | schematic | 3 to 50 ns |
| ring top frequency at 0 C | 1.18 MHz | 1.06 MHz | 1.30 MHz | vco_curve | schematic | 0.6 to 2.0 MHz |
| rail-to-rail ring periods from the operating point, 32 samples at 0 and 70 C, VCTRL at VDDA and 0.6 V | 5 to 13, 8 to 16 | | | vco_start | schematic | at least 3 |
| untrimmed spread at 30 C, sigma over mean of 30 samples | 2.54 % | | | spread | extracted core | 4 % |
| trimmed error of 30 samples at 0 and 70 C | -2.26 to +1.98 C (missed, 1 of 60) | | | spread | extracted core | ±2.0 C |
| model's trimmed reading less the transistors', 0 and 70 C | +0.013, +0.086 C | -0.011, +0.100 C | -0.015, +0.020 C | model | model against the extracted core | ±0.5 C |
| model's f_PTAT at 30 C | 0.3739 MHz | | | model | model | 0.31 to 0.41 MHz (project row) |
| 3-sigma trimmed error over 200 draws | 3.50 C (missed, stretch) | | | model_mismatch | model | 1.5 C |
| counter bench failures, unknown outputs after reset | 0, 0 | | | counter_bench | RTL | 0, 0 |
| setup slack at slow, hold slack at fast, violations | 493.1 ns, 0.139 ns, 0 | | | counter_flow | routed counter | ≥ 0, ≥ 0, 0 |

Block currents in lock at tt, 27 C and 1.8 V (power, in the same run): the FREF phase generator
124 nA, jt_ptat 76 nA, jt_integrator 48 nA, jt_vco 108 nA, the FPTAT phase generator 52 nA and
jt_converter 136 nA with the bias that it takes from jt_ptat; the exchange toggle's keepers
account for about 19 nA of the converter's.

## Design

A weak-inversion beta multiplier (jt_ptat) sets a PTAT current with a resistor made of the
capacitor C2 switched at f_ref. A switched-capacitor converter (jt_converter) draws the charge
C1 Vref from a node X held at Vref once each period of f_PTAT. The integrator (jt_integrator)
compares k I_PTAT with the converter's current and tunes the current-starved ring (jt_vco) until
they match, so that

    f_PTAT = k (C2/C1) (f_ref/Vref) n U_T ln 5,   C2/C1 = 4, f_ref = 1 MHz, Vref = 0.6 V

| Cell | Function |
|---|---|
| jt_ptat | beta multiplier with the 1:5 pair as 2:10 units in one block with dummy fingers, a compensation device (W 17 L 4) beside the 5x units that flattens V_R/T, cascoded mirror and copies, start-up, C2 switches and the MIM array of C2, C1 and dummies |
| jt_phases | input buffer and non-overlapping two-phase clock, used on FREF and on FPTAT |
| jt_integrator | current subtractor with the ratio k = 8/7 at one-eighth scale in cascoded units of 40 um^2 (pfet and nfet), and the 0.6 pF loop capacitor |
| jt_vco | three-stage current-starved ring closed through its current-limited Schmitt restoring stage, so that it has no stable balanced state, with its own reference and a start-up boost into VCTRL, all on a rail of its own behind 0.2 Mohm of poly and 4 pF of MIM |
| jt_converter | C1 switches, node X held at Vref by an amplifier and a pfet pass device, 3.2 pF hold capacitor, cascoded output mirror whose pass and copy pairs exchange roles every FPTAT period under a static master-slave toggle, and a 0.53 pF feedforward unit from X to VCTRL |

The top level, circuit/jewel_therm.sp, wires the blocks with estimated wire loads, and feeds jt_ptat
through 0.2 Mohm of poly with 4 pF of MIM on its supply pin, outside the drawn core, so that
supply ripple does not reach the core's rail (Supply ripple).

### Loop dynamics

The loop is one system of three nodes: VCTRL, the converter's X and the amplifier's Miller node
G. The pass device carries the packets and whatever moves X, i_pass = i_pk + C_X dX/dt +
C_m d(X - G)/dt, with i_pk = f C1 X, and the output copy mirrors all of it into IOUT. The
regulator's own poles are the roots of s^2 + w_p s + w_p w_a, with the pass pole w_p = g_p/C_X
and the amplifier's integrator w_a = g_a/C_m. At tt (30 nA in the pass device at 22 /V, C_X near
3.6 pF with C1 and the feedforward path, 59 nS over C_m = 1.0 pF) they are a pair at 16.5 kHz
with a damping of 0.88.

The ring's gain kappa = d ln f / d VCTRL is printed by the conversion benches at every point as
ring_gain_per_v. Each packet q = C1 X (83.6 fC at tt, 30 C) moves VCTRL by q/(8 C_tot), with
C_tot = C_int + C_ff = 1.13 pF, which is 9.2 mV, so the per-period loop gain a = kappa q/(8 C_tot)
and the frequency error falls to (1 - a) of itself each period. The loop's time constant in
continuous time is tau_L = 8 C_tot/(kappa q f).

Without the feedforward unit (C_int 1.2 pF, C_ff 0), the response of f_PTAT to a move xi of X
over Vref was phi = -xi (1 + s T_c)/(1 + s tau_L), with T_c = (C_X + C_m)/(C1 f) = 84 us against
tau_L = 20 us at tt. The zero lies four times beyond the pole, so a step of VREF threw VCTRL by
about three times its final move. loop_step at tt, run to 160 us, gave 159 % overshoot (the
bench's 48.8 % had taken its final value while f_PTAT still rang). The feedforward unit
C_ff = (C_X + C_m)/8 returns that charge to VCTRL, so VCTRL sees i_pk/8 - (C_m/8) dG/dt and
phi = -xi/(1 + s tau_L). f_PTAT then follows X through one real pole, and a step of VREF
overshoots only as far as X does. The table gives kappa, a and tau_L at the conversion points of the
closing sign-off before the mismatch work (schematic, with the converter's pass and copy units fixed,
the integrator's first-cut units and m2x at W 3.9 L 2).

| Corner, temperature | kappa (/V) | f_PTAT (MHz) | a | tau_L (us) |
|---|---|---|---|---|
| tt, 0 / 30 / 70 C | 17.7 / 16.2 / 10.2 | 0.323 / 0.358 / 0.406 | 0.16 / 0.15 / 0.09 | 19 / 19 / 26 |
| ss_cold, 0 / 30 / 70 C | 20.5 / 15.1 / 12.3 | 0.326 / 0.362 / 0.410 | 0.19 / 0.14 / 0.11 | 16 / 20 / 22 |
| ff_hot, 0 / 30 / 70 C | 19.0 / 17.1 / 11.4 | 0.319 / 0.354 / 0.401 | 0.17 / 0.16 / 0.11 | 18 / 18 / 24 |

a and tau_L take q at its tt value; the cap corners move C1, and so q, by about 10 % either way.
a stays below 0.25 at every point, the value above which the per-period model with one period of
delay starts to ring.

The model predicts no overshoot beyond X's own, about 0.3 % for the regulator's damping of 0.88.
loop_step gave 2.0 % at tt, 2.9 % at ss_cold and 0.9 % at ff_hot on that circuit, the rest coming
from the Miller term that the unit leaves. The integrator's larger nfet units put a pole of their
gate capacitance on IOUT into the loop, and loop_step now reads about 7 to 10 % (Results). doc/loop_step.png shows f_PTAT period by period on loop_step at
tt and 27 C (schematic, the loop_step deck run for 240 us) before and after the feedforward unit,
with the loop capacitor at 1.2 and 0.6 pF. doc/plot_loop_step.py draws it from the two runs' data.

![loop_step before and after the feedforward unit](doc/loop_step.png)

### Trimmed error at 70 C

The one-point trim removes a gain, so every term that drifts between 30 and 70 C stays in the
reading. The table adds up the block figures at 70 C against 30 C (schematic, `signoff sim` of
each block bench on the circuit of the closing sign-off before the mismatch work), in C at 70 C
(0.29 % of f_PTAT is 1 C). A term that raises f_PTAT reads high.

| Term | Bench | tt | ff_hot |
|---|---|---|---|
| V_R/T | ptat_vr | +0.16 C (+0.046 %) | +0.29 C (+0.085 %) |
| ratio k | integrator | +0.04 C (+0.012 %) | +0.05 C (+0.014 %) |
| charge per period | converter_charge | -0.03 C (+0.01 %) | -0.07 C (+0.02 %) |
| junctions on r, into I_PTAT | leakage | +0.06 C (0.018 %) | +0.07 C (0.020 %) |
| junctions on the I_PTAT copy and the IPTAT node | leakage | +0.02 C (0.005 %) | +0.02 C (0.006 %) |
| junctions on VCTRL and X | leakage | -0.01 C | -0.02 C |
| sum of the block terms | | +0.24 C | +0.34 C |
| whole loop | conversion | +0.45 C | +0.64 C |
| not traced | | +0.21 C | +0.30 C |

The part that is not traced is 0.06 % of f_PTAT at tt and 0.09 % at ff_hot. The loop's own
charge per packet differs from converter_charge's by the C1TOP wire load and by FPTAT's duty
cycle, which moves the charge by about 0.04 % for each percent of duty. The duty falls by 1.5 %
from 30 to 70 C, +0.18 C at 70 C, which the spread bench's check (Mismatch) found and which
accounts for most of the part not traced. The simulator's gmin puts about 2 pA on VCTRL in the loop decks, nearly
constant with temperature, which the trim removes to within about 0.02 C.

### Supply ripple

The ripple row puts 100 mVpp at 12.5 MHz with 1 ns edges on the supply, through 10 ohms. A block
sees it as the difference between its rail and the lines that its devices are referred to: a pfet
whose gate line does not follow VDDA rectifies it in weak inversion, and a ratio whose two sides
share gate and source does not move. The table gives each block's own figure under that ripple
at ff_hot, 70 C and 1.98 V, against the whole loop's shift (schematic). The block figures come
from plain decks of each block, with the quiet and the ripple run in one launch and the ripple
started from the mean supply; the loop figures come from the ripple pair. A term that raises
f_PTAT reads high; at 70 C 0.29 % of f_PTAT is 1 C.

| Term | Run | Figure under ripple | In C of f_PTAT |
|---|---|---|---|
| I_PTAT of jt_ptat | jt_ptat on jt_phases from FREF, 300 us, average of the last 100 us | -0.020 % (V_R -0.037 %, IBIAS -0.17 %) | -0.07 C |
| ring frequency at a held VCTRL of 0.486 V | jt_vco with jt_phases as load, 16 periods | +5.5 % | taken up by the loop with 3.5 mV less VCTRL |
| converter's copy current at a fixed 0.4015 MHz clock | jt_converter on jt_phases, 60 periods after 100 us | +0.100 % (gear), +0.030 % (trapezoidal) | -0.34 to -0.10 C, not resolved |
| X at the end of each packet, same run | | -0.001 % (1.4 mV rms at the sampling instants, 0.001 mV quiet) | 0.00 C |
| G, same run | | +16.0 mV | none: pass and copy share G and VDDA |
| ratio k of jt_integrator | fixed I_PTAT and I_OUT, VCTRL on a floating 0.2 pF, grown copy units | below 0.001 % | 0.00 C |
| PHI1F's width | the converter's run | 1253.8 ns against 1254.3 ns | none: C1 settles in nanoseconds |
| whole loop, settled | ripple pair run to 400 us, 150 to 400 us (before the pass and copy exchange) | -0.027 % | -0.09 C |
| whole loop, the ripple bench | 70 to 120 us | +0.077 % | +0.27 C |
| whole loop, the ripple bench when its ripple started at the pulse's low level | 70 to 120 us | -0.30 % | -1.04 C |

jt_vco and jt_ptat each run behind a 0.8 us RC filter, 0.2 Mohm of xhigh_po poly and 4 pF of MIM,
which leaves about 2.5 mVpp of the ripple on their rails and drops about 20 and 15 mV at tt (by hand, from the power bench's block currents). On
VDDA itself, the ripple moved jt_vco's reference through its triode string, the restoring stage put
that into the period, and the period wandered by about 2 % over tens of us, which the loop could not
follow; jt_ptat rectified the ripple into about 0.2 % more I_PTAT at ff_hot. The ripple bench reads
the shift over every 50 us window from 50 to 170 us after the ripple begins, on a 2 ns ceiling, and
ripple_shift_windows holds the largest; the runs that traced both paths are in Design failures,
jt_vco and jt_ptat: supply ripple on their own rails. The tables below come from earlier circuits.

The block terms are small, and so is the loop's shift once it has settled. The ripple run starts
from the supply at which the open-loop probe took the presets: a second source lifts the pulse by
half its swing over its first 1 ns rise. When the pulse started at its low level, 50 mV below that
supply, every preset gate that follows VDDA (the core's mirror gate and cascode bias, the
converter's G) started with 50 mV too little gate drive, the core's current fell, r dropped by
1.5 mV within 10 us at ff_hot, and the loop was still recovering at the window:

| Corner | ripple started at the pulse's low level | ripple started from the presets' supply (experiment) | the ripple bench | halves of its quiet run |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | -0.98 C | +0.09 C | +0.14 C | -0.011 C |
| ss_cold, 0 C, 1.62 V | -0.47 C | +0.09 C | +0.33 C | +0.075 C |
| ff_hot, 70 C, 1.98 V | -1.04 C | +0.20 C | +0.27 C | +0.030 C |

The first two columns come from the circuit with the converter's pass and copy exchange and the
loop's 70 us settle; the second is a variant of the ripple pair with two pulse sources in series. The bench's column, which the results table gives, comes from `signoff sim` of the ripple
bench at each corner on the present circuit, whose integrator copy units have grown since. The
ripple runs' own halves stand at -0.20 to -0.37 C, likely because the packets sample the ripple
at a phase that drifts from period to period, so a 50 us window carries a scatter near 0.1 C.

What is left of that start is the ring's own speed-up, which the loop takes up with tau_L, and
X's rise while the amplifier moves G: the pass device rectifies the ripple that G, held to X by
the Miller capacitor, does not follow, and until G has risen by 16 mV the surplus current lifts X,
by up to 13 mV over the first 20 us (before the exchange). The document Loop findings sets out
both starts, under Ripple shift against the ratio 2/5 of f_ref.

X at the packets' end gives the charge that each packet draws, and the copy current gives it
through the pass and copy ratio. The copy current is an average through an ammeter, which keeps
part of the displacement charge of the ripple's edges, and the integration method moves it by
0.07 %: on the integrator, an ammeter on a held VCTRL read -6 to -59 pA by window with gear and
-0.5 to +8 pA with trapezoidal integration, where a floating capacitor read no change within
0.001 %. The copy ratio's own answer to the ripple is therefore bounded by the loop's figure
rather than by this deck.

## Window counter and trim

jt_window_counter (rtl/jt_window_counter.sv) is synthesisable SystemVerilog on sky130_fd_sc_hd in
two clock domains. A start request latches the window and the gain word, and after 16 FREF
cycles of arming the gate opens for exactly WINDOW FREF cycles. The gate crosses into the FPTAT
domain on a two-flop synchroniser, where a 13-bit counter clocked on the rising FPTAT edge counts
while it is open and saturates at 8191. Once the gate has closed, the counting domain toggles an
acknowledgement, and the FREF domain reads the count only when that toggle arrives through its own
synchroniser, so the count is static while it is sampled. The code is therefore the number of
rising FPTAT edges between the FREF edge that opens the gate and the one that closes it. A
shift-and-add multiplier then forms the reading from the code and the gain word in 13 FREF cycles
and raises DONE. If no acknowledgement arrives within 32 FREF cycles of the gate's close, as with
a stalled ring, DONE rises with a count of zero and the reading flagged invalid, and the counting
domain is held in reset until the next start.

At the full window and 0.36 MHz the code is about 1475, and one count is about 0.2 C.

| Port | Direction | Width | Function |
|---|---|---|---|
| fref | input | 1 | reference clock, 1 MHz |
| fptat | input | 1 | FPTAT from the macro |
| rst_n | input | 1 | asynchronous reset, low active, released on each domain's clock |
| start | input | 1 | starts a conversion when sampled high by fref in the idle or done state |
| window | input | 12 | FREF cycles in the gate, 4095 at the full window |
| gain_word | input | 32 | window at trim (bits 31:20) and gain (bits 19:0) |
| done | output | 1 | the outputs below hold a finished conversion |
| valid | output | 1 | high when no flag is set |
| flags | output | 3 | time-out (bit 0), window other than the gain word's or zero (bit 1), f_PTAT outside 0.25 to 0.50 MHz (bit 2) |
| count | output | 13 | code, the rising FPTAT edges in the gate |
| reading | output | 16 | absolute temperature in 1/64 K steps |

| Register | Domain | Width | Contents |
|---|---|---|---|
| window_held, gain_held | fref | 12, 32 | latched at start |
| gate | fref | 1 | high for exactly WINDOW cycles |
| ptat_count | fptat | 13 | saturating count, cleared as the gate opens |
| ack | fptat | 1 | toggled one FPTAT edge after the last count |
| count_held, product | fref | 13, 33 | code read on the acknowledgement, and the product being formed |
| done, valid, flags, count, reading | fref | 1, 1, 3, 13, 16 | outputs, held until the next finished conversion |

| Step | Duration |
|---|---|
| start sampled to gate open | 16 FREF cycles |
| gate | WINDOW FREF cycles |
| gate close to acknowledgement | 3 FPTAT periods and 3 FREF cycles at most |
| acknowledgement to DONE | 14 FREF cycles |
| time-out after the gate's close | 32 FREF cycles |

A full-window conversion at 0.36 MHz takes about 4.14 ms. The reading is
(count × gain + 2048) / 4096, rounded down and saturated at 65535, where the gain is an unsigned
number with 12 fractional bits in 1/64 K a count. The range flag takes f_ref as 1 MHz: the code
must lie between WINDOW/4 and WINDOW/2. A gain word trimmed at 4095 and used at a window of 1024
is flagged, and a gain word trimmed at 1024 and used at 4095 saturates the reading and is flagged.

### Trim

The trim takes one code counted at a known temperature, the window, and the f_ref that the counter
ran on, and returns the gain word that makes the reading exact at that temperature:

    make trim CODE=1475 TEMP=30                         # prints gain_word = 0xfff0d275
    make trim CODE=369 TEMP=30 WINDOW=1024 FREF=1e6

The gain is (T + 273.15) × 64 × 4096 / code, rounded to the nearest integer, and the gain word
carries the window in its top 12 bits. The trim refuses a code whose implied f_PTAT (code × f_ref /
window) lies outside the band that the design allows at that temperature: 0.2728 to 0.4592 MHz at
30 C, which is the specification's typical band of 0.31 to 0.41 MHz widened by three sigma of its
4 % untrimmed spread, scaled as absolute temperature and held within 0.25 to 0.50 MHz. A
temperature outside 0 to 70 C, a window outside 1 to 4095, and a missing, empty or garbled code
(anything but one whole number up to 8191) are refused with a message and a non-zero exit, and
never give a gain word.

A code counted with the gate on both FREF edges, or against a doubled f_ref, is half the true code
(737 against 1475 at 0.36 MHz) and is refused by the band. A count on the falling FPTAT edge
differs by one count where the gate opens or closes inside a high phase, which no band can see,
so it is caught by the exact answers of the edge-level cases.

### Verification

jewel_therm/counter.py models the counter edge by edge in integer picoseconds. The cases in
tests/cases/counter_cases.txt give exact codes, flags and readings, and both the model (pytest)
and the RTL (counter_bench in Icarus) must reproduce every one of them.

| Case | Window | f_PTAT | Code | Flags |
|---|---|---|---|---|
| both windows with one gain word | 4095, 1024 | 0.36 MHz | 1475, 369 | 0, window |
| the range | 4095 | 0.20, 0.25, 0.50 MHz | 819, 1024, 2047 | range, 0, 0 |
| the range's top across a carry | 4095 | 0.50 MHz | 2048 | range |
| a ring stuck at its top | 4095 | 1.63 MHz | 6675 | range |
| a read across the carry into bit 12 | 4095 | 1.0003 MHz | 4096 | range |
| saturation | 4095 | 2.5 MHz | 8191 | range |
| FPTAT dead, then running again | 4095 | none, 0.36 MHz | 0, 1475 | time-out and range, 0 |
| a gain word trimmed at 1024 | 4095 | 0.36 MHz | 1475 | window, reading 65535 |
| 25 % duty, high when the gate opens | 4095 | 0.36 MHz | 1474 | 0 |
| 25 % duty, the gate closing inside a high phase | 4095 | 0.36 MHz | 1475 | 0 |
| 25 % duty, both | 4095 | 0.36 MHz | 1474 | 0 |

The bench also checks that the gate opens on the expected FREF edge, resets the counter inside a
gate, and counts every unknown output bit on each FREF edge from the first reset on. The trim's
pytest cases (tests/test_trim_counter.py) check the gain words of tests/cases/trim_cases.csv, the
refusals, and that a reading trimmed at 30 C reads exactly 19402 (303.15 K). They also apply two
planted model faults to a copy of the model (a count on the falling FPTAT edge, and a gate half as
long) and require that the exact cases catch both. The planted logic fault of the sign-off clocks
the RTL's counting domain on the falling FPTAT edge, and counter_bench reports 10 failures on it.

The flow (flow/run.sh) runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast
(ss_100C_1v60 and ff_n40C_1v95), a 5 % derate and a hold margin of 0.1 ns. FREF is constrained at
800 ns and FPTAT at 500 ns, the ring's 2.0 MHz top row, above its measured top near 1.3 MHz. The
two clocks are asynchronous groups, because every crossing goes through a synchroniser or a bus
that is static when read. Figures are read from the routed database with the extracted
parasitics, with the slow and fast Liberty loaded as the flow's two corners.

| Figure | Value | Row |
|---|---|---|
| bench failures | 0 of 16 cases | counter_bench_failures |
| unknown output bits after reset | 0 | counter_reset_unknowns |
| worst setup slack, slow corner | 493.1 ns | counter_setup_slack |
| worst hold slack, fast corner | 0.139 ns | counter_hold_slack |
| routing markers and antenna violations | 0 | counter_route_violations |
| synthesised cell area | 8905 um^2 | |
| die | 151 um square at 40 % utilisation | |

The figures come from `signoff sim` of counter_bench and counter_flow on commit 6083e40. The bench
took 4 CPU s, and the flow 4.1 CPU minutes (GNU time over `signoff sim`, user and system) on one
thread, of which detailed routing took 2.0 minutes and global routing 1.1 minutes.

## Loop model

The loop model (model/jt_loop_model.sv) is SystemVerilog with real-valued state, written as the
loop's equations. The core's current is I_PTAT = c_p C2 f_ref V_R. Between FPTAT edges VCTRL
rises as C_int dVCTRL/dt = k_up I_PTAT, and each rising edge draws one packet, which lowers VCTRL
by k_down C1 X_e / C_int with X_e = X + X_DIP (D - 1/2), the charge per period of the converter at
FPTAT's duty D. The ring's frequency and duty against VCTRL come from a table, with ln f linear
between its points, and the time to the next edge is solved exactly within each segment while
VCTRL ramps. The loop therefore locks at f = k I_PTAT / (C1 X_e) with k = k_up / k_down, and the
ring's curve sets only the settling and the duty. The model's FPTAT clocks the window counter's
own RTL (rtl/jt_window_counter.sv), with FREF at 1 MHz, in model/jt_model_bench.sv, which runs a
list of jobs in one Icarus launch and prints for each the model's average of f_PTAT over whole
periods from 70 to 120 us, the two halves of that window, and the code, reading and flags of one
full conversion.

The parameters come from block runs at the corner that the sign-off gives, through its header and
netlist, at each temperature that the run needs (jewel_therm/model.py):

| Parameter | Block run |
|---|---|
| C2, C1 | ramps of C2TOP to V_R and of C1TOP to VREF, with every switch, wire and junction that switches with them |
| V_R, c_p | operating point of jt_ptat with r loaded by 1/(C2 f_ref), I_PTAT through a meter in its line |
| k_up, k_down, X | operating points of the integrator and the converter with a sink of f C1 X on X at the lock, in both roles of the exchanged pairs, as in the spread bench |
| C_int | a 50 mV step of VCTRL on the integrator's output, the feedforward unit and the ring's input |
| ring's f and duty against VCTRL | the ring probe of the whole-loop runs, 16 us at each of seven VCTRL values |
| X_DIP, duty added in the loop | the spread bench's constants (converter_charge and conversion at tt) |

Between characterised temperatures the model takes V_R/T and every other figure on a quadratic
through 0, 30 and 70 C, and ln f and duty at each probe point in the same way.

### Benches

| Bench | Runs | Figures |
|---|---|---|
| model | the ring probe, the open loop and the trim at 30 C with the point on transistors in one launch (conversion), the block runs at 30 C and at the point, then the model | agreement_c (row model_agreement), f_ptat_30_mhz (row model_f_ptat_30), the model's and the transistors' trimmed readings, the model's counted reading and codes |
| model_mismatch | block runs and ring probe at 0, 30 and 70 C at tt, then 200 draws in the model, each trimmed at 30 C by its own code | error_3sigma_c (row model_3sigma_error), untrimmed_sigma_pct |
| model_sweep | block runs and ring probe at 0, 30 and 70 C, then the model from 0 to 70 C in 5 C steps with full conversions | the table of `make sweep` |

agreement_c is the model's trimmed reading minus the transistors', each from its own 50 us
average of f_PTAT, because one count at the trim point and one at the point can differ by 0.4 C.
The counted reading is printed beside it. `make sweep` runs model_sweep at the three corners at
1.8 V and writes doc/model_sweep.csv (python3 -m jewel_therm.model table).

The mismatch draws act where the loop's equation puts each element of the spread bench's shares
(Shares at tt). The pair, the compensation device and jt_ptat's pfet mirror add a constant
voltage to V_R. The I_PTAT copy, the integrator's copies and the converter change a ratio by
their offset times gm/I, which falls as 1/T. C2/C1 is a gain. Each element's sigma is set so that
its trimmed error at 70 C equals its share, and a gain draw brings the untrimmed sigma/mean at
30 C to the 2.83 % of the spread bench's 30 samples. The figure is the largest |mean| + 3 sigma
of the counted trimmed errors at 0, 10, ..., 70 C.

### Results

The model against the transistors, each trimmed at 30 C from its own 50 us average, with jt_ptat
from its extraction and the other blocks schematic (the model bench at each corner and point, at
1.8 V, in the clean-clone run on commit f4da259). The counted reading is the model's code through the counter's RTL and the gain
word that the trim procedure returns for its code at 30 C.

| Corner | Point | Model (C) | Transistors (C) | agreement_c (limit 0.5 C) | Model, counted (C) | Model's f_PTAT at 30 C |
|---|---|---|---|---|---|---|
| tt | 0 C | -0.034 | -0.047 | +0.013 | -0.088 | 0.37388 MHz |
| tt | 70 C | 70.220 | 70.130 | +0.086 | 70.400 | 0.37388 MHz |
| ss_cold | 0 C | 0.079 | 0.090 | -0.011 | 0.069 | 0.3785 MHz |
| ss_cold | 70 C | 70.160 | 70.060 | +0.100 | 70.080 | 0.3785 MHz |
| ff_hot | 0 C | -0.167 | -0.152 | -0.015 | -0.322 | 0.3687 MHz |
| ff_hot | 70 C | 70.330 | 70.310 | +0.020 | 70.150 | 0.3687 MHz |

The transistors' f_PTAT at 30 C in the same launches was 0.3736, 0.3780 and 0.3686 MHz, within
0.14 % of the model's. An earlier run of the model bench gave the block figures at tt as I_PTAT 30.37 and 34.38 nA, V_R 52.84 and
59.82 mV at 30 and 70 C, C2 574.3 fF, C1 154.6 fF, k 1.1428 and C_int 1.095 pF.

The sweep (doc/model_sweep.csv, model, from `make sweep`) gives the trimmed error from the model's
average between -0.13 C (ff_hot, 0 C) and +0.26 C (ff_hot, 65 C) over 0 to 70 C at the three
corners, and the counted error between -0.24 and +0.43 C, which adds the quantisation of one
count (about 0.2 C) at the trim and at the point. The halves of every window lie within 0.004 C.

model_mismatch at tt reads error_3sigma_c = 3.53 C at 70 C (2.52 C at 0 C) against the stretch
row's 1.5 C, with an untrimmed sigma/mean of 2.88 % at 30 C and the worst of the 200 draws at
+2.60 C. The averaged figure is 3.47 C. It follows from the shares, whose total of 1.12 C at one
sigma is 3.35 C at 3 sigma before the mean and the counts.

The C2 fault (signoff/faults/missing_c2_unit.patch) draws the west C2 unit as a dummy in the
layout script and the schematic, which keeps LVS matched, and is rebuilt by `make layout`. The
model's f_PTAT at 30 C then reads 0.2836 MHz against the row model_f_ptat_30 (0.31 to 0.41 MHz at
tt), while agreement_c still reads -0.26 C at 70 C. The second circuit fault
(signoff/faults/copy_cascode_on_mirror_gate.patch) puts the gate of the integrator's nfet copy
cascode on IOUT in place of ncb, and the integrator bench at tt reads k at 70 C 0.24 % below its
30 C value, against the 0.05 % of integrator_k_70.

| Run | CPU time |
|---|---|
| model, one corner and point | 222 to 299 s, of which the conversion's launch is all but about 25 s |
| model_mismatch | 160 s, about 65 s of block runs and ring probe and 53 ms a full conversion in Icarus |
| make sweep, three corners | 146 s |

These figures come from runs on the circuit of commit 4ba7810 with the model of commit 764c47e
(at 70 C on tt and ss_cold, of commit deb2863, whose equations are the same).

## Layout

layout/jt_ptat.py draws the core with klayout.db, each device of circuit/jt_ptat.sp as its own
instance. `make layout` writes build/layout/jt_ptat.gds, and `$PYTHON_EXE doc/plot_layout.py`
renders doc/jt_ptat_layout.png from it. signoff/jt_ptat.toml, of kind analog, includes the locked
limits and lists jt_ptat with its schematic and this layout.

![jt_ptat layout](doc/jt_ptat_layout.png)

The transistors stand in six rows, bottom to top. Each row's gates drop in met1 to met2 tracks in
the channel below it and its diffusion strips rise in met1 to tracks in the channel above it, and
each net joins its tracks on one met3 riser near the middle of its pins. Every row has p-taps (or
n-taps in its n-well) at its ends and between its groups, and a tap stripe above and below it, so
that no diffusion lies more than 15 um from a tap.

| Row | Devices |
|---|---|
| pair | xm1x; xd1b, xd1a, xm1a in one diffusion; the ten 5x units in one diffusion with d2 at both ends and r on five shared strips; xm1b, xd1c, xd1d in one diffusion; xm2x. The two m1 units sit symmetrically about the 5x block, with the dummy units at the row's ends. |
| cascodes and copies | xn3 and xn4 at the two ends; xc1a and xc1b on one shared f1 strip, centred over the pair; xc1c, xc2e and xnbpc |
| bias | xnbn, xnbp and xc2a to xc2d (W 0.6 L 20) |
| pfet mirror | xp1a, xp2a, xp2b, xp1b in the order 1 2 2 1; xpbn1, xpbn2 and xpbp |
| pfet cascodes | xp3, xp4 and xpbnc |
| start-up and switches | xmst, xmsc and xmsd under the start-up capacitor; xs1 and xs2 under the C2 exit of the array |

Above the rows stand the start-up capacitor xcst (5 x 5 um, bottom plate on vdda), the MIM array and
the hold capacitor xch (44.7 x 44.7 um on its own bottom plate). The array is 5 x 5 units of
7.9 x 7.9 um on one met3 bottom sheet on vssa: C1 in the centre, the four C2 units on its sides,
and twenty dummies whose top plates tie to the sheet through their outer sides. The lanes between
units are 2.0 um wide, except the two rows and two columns of lanes beside C1, which are 6.0 um
wide, so that every C2 unit faces C1 across 6.0 um and the dummies across 2.0 um. A 0.6 um met4 ring
on vssa runs down the middle of the lanes round C1 and ties to the sheet through via3, and a met4
square fills the lanes' crossing at C1's south-west corner. The C2 units join on met5 over the
corner dummies to the south-east, north-east and north-west, a path open at the south-west, and
c2top leaves on met4 down the lane east of the centre column from the south unit. C1 leaves on met5
at 45 degrees through the shielded south-west crossing, 3.4 um clear of the two C2 corners beside
it, and runs down over the two dummies of the west column below it. No c2top wire runs under, over
or along c1top's. The ports are labelled on their met3 risers, and c1top on its met5 at the
array's lower edge.

xm1x cannot share xd1b's W 20 end strip, so its own source strip puts 4.93 um^2 more on d1 than the
schematic gives; xm2x's drain strip is drawn twice as wide to put the same on d2. In Magic's
extraction d1 and d2 each carry 50.46 um^2 of drain junction (45.53 um^2 in the schematic), and r
34.1 um^2.

The layout holds 46 transistors (36 nfet_01v8, 10 pfet_01v8) and 27 cap_mim_m3_1 units in
181.8 x 185.8 um (33,781 um^2, the figure jt_ptat.area_um2).

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | `signoff run signoff/jt_ptat.toml` |
| LVS, Magic and netgen | circuits match uniquely (38 devices after parallel units merge, 23 nets; 73 devices and 7 ports) | as above |
| ptat_startup on the extraction, 0 and 70 C | tt 57.0, 59.4 us; ss_cold 35.9, 55.1 us; ff_hot 66.1, 71.2 us (limit 100 us) | as above |
| planted layout fault: two 5x pair units drain into d1 (signoff/faults/pair_drain_on_d1.patch) | caught by lvs | as above |

The whole `signoff run signoff/jt_ptat.toml` passes (drc, lvs, pex, spec, lock and faults) in
17 s on the machine, 79 s of CPU. The table below gives the wiring capacitance that Magic extracts
on the core's sensitive nets (the sum of every capacitor on the net, MIM devices aside:
`signoff extract signoff/jt_ptat.toml jt_ptat`, then `python3 -m jewel_therm.netcap
build/extracted/jt_ptat.spice c1top c2top`, which also lists the shares of the nets named) against
the schematic's estimates, which circuit/jt_ptat.sp no longer holds.

| Net | Extracted (fF) | Schematic estimate (fF) |
|---|---|---|
| a | 165.4 | 5 |
| b | 93.9 | 5 |
| r | 240.8 | 5 |
| c2top | 54.9 (53.4 to vssa, 1.1 to r, 0.005 to c1top) | 5 |
| c1top | 18.3 (18.3 to vssa, 0.005 to c2top) | 3 |
| vcn | 96.4 | 3 |
| vcp | 67.5 | 3 |
| x | 10.9 | 2 |

Most of c2top's and c1top's load is the fringe of each unit's top plate over the bottom sheet,
which every unit of the array sees alike. What couples c1top to c2top is the fringe of C1's
45-degree met5 to the corners of the west and south C2 units. With the drawing's lanes beside C1
set to each width in turn, Magic's extraction gives:

| Lanes beside C1 (um) | Run's clearance to the C2 corners (um) | c1top to c2top (fF) | Core height (um) |
|---|---|---|---|
| 2.0 | 0.57 | 0.27 | 177.8 |
| 4.0 | 1.98 | 0.039 | 181.8 |
| 5.0 | 2.69 | 0.0095 | 183.8 |
| 6.0 (drawn) | 3.39 | 0.0053 | 185.8 |
| 7.0 | 4.10 | 0.0036 | 187.8 |

The first drawing, with a met4 ring of c2top in the lanes round C1 and c1top on met5 over the south
C2 unit, put 4.8 fF between the two nets.

Conversion with jt_ptat taken from its extraction (`signoff sim signoff/jewel_therm.toml
conversion` at one corner and point, 125 us open-loop probe) reads, on the present drawing with
6.0 um lanes beside C1 (commit 4ba7810), on the drawing with 2.0 um lanes and on the first drawing
(140 us probe), against the schematic core:

| Figure | Extracted, 6.0 um lanes | Extracted, 2.0 um lanes | Extracted, first drawing | Schematic |
|---|---|---|---|---|
| trimmed error at tt, 70 C | +0.146 C | +0.39 C | -1.41 C | +0.45 C |
| halves of the window, point (tt, 70 C) | +0.040 C | -0.011 C | -1.21 C | -0.015 C |
| halves of the window, trim (tt, 30 C) | -0.026 C | -0.073 C | +0.30 C | -0.067 C |
| trimmed error at tt, 0 C (separate run) | -0.030 C | +0.19 C | | -0.03 C |
| halves of the window, point (tt, 0 C) | -0.026 C | +0.34 C (missed) | | -0.036 C |
| trimmed error at ss_cold, 70 C | +0.029 C | | | +0.20 C |
| halves of the window, point (ss_cold, 70 C) | +0.102 C (missed) | | | +0.160 C (missed) |

With the 2.0 um lanes the point at 0 C swung by ±0.25 C with the 75 us beat of 3 f_PTAT against
f_ref, which the 0.27 fF then left between c1top and c2top accounts for (Loop findings, First
conversion on the extracted core); the 6.0 um lanes take that coupling to 0.005 fF and the beat
is gone. The extraction reads 0.3 C lower than the schematic at tt and 70 C: f_PTAT is 0.3746 MHz
on the trim and 0.4242 MHz at 70 C, against 0.3781 and 0.4286 MHz. The schematic column comes
from the same probes on the schematic core. The whole sign-off (section Results) runs every loop
bench on this extraction.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | 0 V |
| VREF | input | 0.6 V, drives only a gate |
| FREF | input | 1 MHz, VDDA levels |
| FPTAT | output | VDDA levels |

## Set-up and use

The project needs the design machine's tools where they lie: ngspice, Magic, Netgen and KLayout
for the core, Icarus Verilog, Yosys and OpenROAD with the stock flow in $FLOW_HOME for the
counter, the kit in $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. Only
a run whose last line is SIGNOFF PASS is signed off. On a fresh machine these two commands do all
the set-up that they need:

    make conversion TEMP=70   # draws the core, then the trim at 30 C and the point at 70 C, 1.8 V, on the whole loop at tt
    make test                 # the project's pytest cases

`make conversion` prints f_ptat_mhz, reading_c and trimmed_error_c at the temperature it is given
(30 C by default, where the reading equals the trim point by construction). `make signoff` runs
the sign-off of the drawn core (signoff/jt_ptat.toml) and of the macro, `make sim BENCH=name
CORNER=tt` one bench at one corner, `make layout` draws jt_ptat into build/layout/jt_ptat.gds,
`make sweep` runs the model over temperature, and `make trim CODE=... TEMP=...` gives a gain word.
.ci/run checks the tools, runs `make test`, draws the core and runs both sign-offs; it fails
unless both end in SIGNOFF PASS or SIGNOFF OPEN. Rows and parts that are not met or not built
yet stand in signoff/pending with their reason.

## Whole-loop benches

Each whole-loop bench except startup begins with two probes at each of its conditions, at the
corner that the sign-off gives: the ring's curve from seven short runs of jt_vco alone, at VCTRL
from 0.425 to 0.575 V, each 20 us long, and a 125 us run of the open loop from the supply ramp. In the open loop a
source through 200 ohm clocks the converter's phase generator at the formula's lock frequency in
place of the ring, the integrator's output is held at the VCTRL where the ring's curve puts that
frequency, and the top level's wire loads are in place. The loop then starts from the open loop's
state. Every node inside jt_ptat is taken at the open loop's last instant, on the same phase of
f_ref as the loop's start, X and G are averaged over its last 10 us, and VCTRL starts at the held
value. The ring was taken out of the open loop after it stalled there at ss_cold, 70 C and 1.98 V
with VCTRL held through the ramp, which left X at 1.29 V (the document Design failures,
under jt_integrator: pfet copies at four times the area); the clock source also cut the open loop's cost by 30 %.
Each run settles for 70 us and averages f_PTAT over the whole periods of the next 50 us, and
prints the difference between the window's two halves. The runs without ripple have a DC supply
behind 10 ohm and a 10 ns ceiling on the time step; both runs of the ripple bench keep a 12.5 MHz
pulse on the supply, of zero amplitude on the quiet run, so that the two share their time steps.

The settle is the loop's own pole on VCTRL (tau_L, 19 to 26 us at tt), excited by the start's
distance from the lock. With only six of jt_ptat's nodes preset, I_PTAT started 0.5 % low and the
settle took 100 us; the document Loop findings gives the runs under Run cost.

The document Loop findings sets out, under Predicting the lock frequency from the open loop, how
a second open-loop run predicts the lock within 0.2 %, and why the probe's first cut balanced
4.5 % high. The benches do not use that prediction: its second run of 100 us costs more than the
30 us of settle that a start at the lock saves (at tt and 30 C, such a start settled within
0.05 C in 40 us).

The conversion bench runs the trim at 30 C and 1.8 V and the point in one ngspice launch, and
conversion_supply runs the trim and the four supply-end points of trimmed_error_supply in one
launch. loop_step steps VREF from 0.60 to 0.64 V at 40 us and takes the final value over the
last 25 us of a 160 us run.

At some points f_PTAT wanders by about 0.03 % over tens of microseconds after it has settled. At
ss_cold and 70 C the wander puts the window's halves 0.2 C apart. Runs of that point with a
tighter charge tolerance (chgtol 1e-16), a 25 ns ceiling on the time step, and no supply
resistance show the same excursion at the same time, so it comes from the circuit rather than
the solver; a run at reltol 1e-4 instead drifted slowly from the preset that the looser probe had
given. The wander is not traced yet, and conversion_settled stands in signoff/pending.

## Mismatch

The spread bench draws one mismatch sample a launch, with the seed and the kit's mismatch that the
sign-off sets, and prints f_PTAT at 30 C and 1.8 V (untrimmed_spread) and the trimmed error at 0
and 70 C, trimmed at 30 C (mismatch_trimmed_error). No loop of the whole circuit fits 40 CPU s a
sample, so the bench combines block runs by the loop's equation: the integrator's two copies carry
equal currents on VCTRL at lock, and with the converter's pass device regulated against a sink
I_s = f_s C1 X_s on X,

    f_PTAT = f_s (I_h + I_n) / I_n * X_s / X_e,   X_e = X + X_dip (D - 1/2)

where I_n is the nfet copy's current, I_h the current that the circuit pushes into the source that
holds VCTRL, X the regulated X, which carries the amplifier's offset, and X_e the X at the end of
PHI1F, below X's mean by the packet's dip (X_dip, 20.1 mV in converter_charge at tt) times one half
less FPTAT's duty D. One launch runs, at 0, 30 and 70 C in turn, each after `reset` and then
`option temp`:

| Term | Run |
|---|---|
| FPTAT's duty D | 12 us of the sample's own ring with its VCTRL held at the conversion's preset, whole periods from 2 us, plus 0.6 % that VCTRL's ripple adds in the closed loop (43.35 % closed at tt, 30 C, against 42.75 % held) |
| C2 and C1 | ramps of C2TOP to V_R and of C1TOP to VREF, on the sample's own instances with their wire loads (the 6 fF on C1TOP at the top level) and switch junctions |
| I_h, I_n and X | an operating point of jt_ptat with r loaded by 1/(C2 f_ref), the integrator on IPTAT and IOUT, and the converter with its C1 switches open and X against the sink; VCTRL, the converter's VCTRL port and the ring each on a source of their own at the conversion's preset; solved in both roles of the converter's exchanged pass and copy pairs and averaged, and run twice, the second time at the first one's f_PTAT |

The blocks stand in the top level's order with the ring and both phase generators beside them, so
that a seed gives every device the draw that it has in the whole-loop benches' deck. Every node of
the three blocks is preset near its lock value, and an operating point that still lands on the
beta multiplier's zero-current balance is solved again at other tolerances, or the sample fails.
The spread module's description sets out the equation term by term. The bench takes the exchange
of the converter's pairs as an exact mean of their two roles.

### Check against the closed loop

The nominal draw of the spread bench (spread_shares at tt, which runs at the corner without
mismatch, schematic) against the conversion bench at tt (schematic), on the circuit with the
converter's exchange and the integrator's larger units but jt_ptat's compensation device still at
W 3.9 L 2 (it is now W 17 L 4, and these runs have not been repeated on it), with
the whole-loop benches' DC supply and 70 us settle, and on the circuit before the converter's
exchange and the integrator's larger units, with the benches' pulsed supply and 100 us settle:

| Figure | spread | conversion | Difference |
|---|---|---|---|
| f_PTAT at 30 C | 0.358088 MHz | 0.357698 MHz | +0.11 % |
| trimmed error at 0 C | +0.027 C | +0.031 C | -0.004 C |
| trimmed error at 70 C | +0.546 C | +0.465 C | +0.081 C |
| FPTAT's duty at 0, 30 and 70 C | 44.72, 43.24, 41.69 % | 44.90, 43.35, 41.75 % | |
| f_PTAT at 30 C, before the exchange | 0.358083 MHz | 0.358092 MHz | -0.003 % |
| trimmed error at 0 and 70 C, before the exchange | +0.026, +0.547 C | +0.054, +0.452 C | -0.028, +0.095 C |

On the extracted core (`signoff sim` at tt; the spread bench as committed in 34659ef, which reads
the extraction under its schematic device names, and the conversion on 4ba7810, the same circuit
and drawing) the nominal draw reads f_PTAT
0.374714 MHz at 30 C and trimmed errors of +0.000 C at 0 C and +0.178 C at 70 C, against the
conversion's 0.374570 MHz (+0.04 %), -0.030 C and +0.146 C: within 0.03 C at both points.

The loop's own f_PTAT moved by -0.1 % with the benches' change of supply and time step, and its
trimmed error at 70 C moves by about 0.1 C over the solver settings that the document Loop
findings sets out under Run cost, so the check is as fine as the closed loop itself is.

The duty carries most of the 70 C error that the block table under Trimmed error at 70 C leaves
untraced. It falls by 1.5 % from 30 to 70 C and rises by 1.5 % from 30 to 0 C, so the packet's
charge falls by 0.05 % at 70 C and rises by as much at 0 C: +0.18 C at 70 C and -0.14 C at 0 C.
The first cut, with a fixed duty of 43 %, read +0.19 C at 0 C and +0.34 C at 70 C. The 6 fF on
C1TOP is in the C1 ramp and moves no temperature figure. What is left at 70 C comes mostly from
the core: with r loaded by a resistor, I_PTAT rises by 0.033 % more from 30 to 70 C than in the
switched core (26.154 and 29.636 nA against ptat_vr's 26.225 and 29.707 nA at tt), +0.11 C, and
falls by 0.038 % more from 30 to 0 C, -0.10 C.

Against clocked whole-loop samples, on the circuit before the exchange: the conversion bench at
tt, 70 C and 1.8 V with mismatch (`--samples 2` and `--samples 2 --seed 3`, schematic), against
the spread bench on the same seeds:

| Seed | f_PTAT at 30 C, loop | spread | Trimmed error at 70 C, loop | spread | Difference | Loop's halves at 70 C | Duty at 30 and 70 C, loop | spread |
|---|---|---|---|---|---|---|---|---|
| nominal draw | 0.358092 MHz | 0.358083 MHz | +0.452 C | +0.547 C | +0.095 C | +0.030 C | 43.35, 41.77 % | 43.21, 41.69 % |
| 1 | 0.396430 MHz | 0.396028 MHz | -0.601 C | -0.335 C | +0.266 C | +0.214 C | 37.83, 37.17 % | 38.14, 37.45 % |
| 2 | 0.349605 MHz | 0.349234 MHz | +0.572 C | +0.621 C | +0.049 C | -0.103 C | 42.71, 41.14 % | 42.68, 41.21 % |
| 30001 | 0.340177 MHz | 0.340318 MHz | +1.428 C | +1.466 C | +0.038 C | +0.021 C | 46.62, 44.94 % | 46.07, 44.43 % |
| 30002 | 0.371766 MHz | 0.371834 MHz | -1.217 C | -1.189 C | +0.028 C | +0.115 C | 45.35, 43.52 % | 45.25, 43.59 % |

The draws are the same device for device: f_PTAT at 30 C agrees within 0.11 % where the samples
move it by up to 10.7 %, and the trimmed error at 70 C follows the loop from -1.2 to +1.4 C. The
differences of +0.03 to +0.05 C on the settled samples lie inside the nominal draw's +0.095 C. Seed
1 differs by +0.27 C, but its loop had not settled: the second half of its 50 us window read
0.21 C above the first, with f_PTAT still rising toward the spread's figure. The ring's duty moves
by several percent between samples (from 37.8 to 46.6 % at 30 C), which is why the bench runs the
sample's own ring: a fixed duty from the nominal draw would have put seed 1's 70 C figure about
0.1 C away. The loop runs took 1103 CPU s for the nominal draw and two samples (GNU time over
`signoff sim`), about 6 CPU minutes a sample. No clocked sample has been run on a later circuit.

### Shares at tt

Each element's share of the 70 C trimmed error, at one sigma: the sensitivity of the 70 C error to
a 1 mV gate offset on each of the element's devices in turn (a DC sweep on a copy of the netlist at
the nominal draw, in both roles of the exchanged pairs), times the kit's vth0 sigma for that
device's W and L, summed in quadrature over the element's devices. The kit's sigma is 3.356 mV um
for nfet_01v8 times the card's geometry factor on delvto (0.98 to 1.21 for these sizes), and
5.856 mV um for pfet_01v8, over the square root of W L. The first column comes from spread_shares
at tt on the extracted core (`signoff sim` on commit 4ba7810 with the spread bench of commit
34659ef, which the sign-off does not run because no row reads it), the second from the schematic
core with the integrator's pfet units at W 8 (commit 08591d0, since returned to W 2 in e966c23),
the third from the schematic before the converter's exchange.

| Element | Devices | Share (C, 1 sigma), extracted | Schematic, pfet copy at W 8 | Before the exchange |
|---|---|---|---|---|
| the pair | 2 + 10 units, W 20 L 9.5 | 0.273 | 0.283 | 0.283 |
| compensation device m2x | W 17 L 4 (W 3.9 L 2 before) | 0.021 | 0.004 | 0.003 |
| jt_ptat's pfet mirror | 2 + 2 units, W 2 L 20 | 0.876 | 0.907 | 0.907 |
| I_PTAT copy | 2 units, W 20 L 9.5 | 0.166 | 0.167 | 0.168 |
| integrator's pfet copy | 7 + 1 units, W 2 L 20 | 0.525 | 0.186 | 0.509 |
| integrator's nfet copy | 8 + 1 units, W 2 L 20 | 0.526 | 0.533 | 0.769 |
| converter's pass and copy units | 2 + 2 units, W 12 L 1, exchanged every period | 0.003 | 0.004 | 0.441 |
| converter's amplifier | pair W 10 L 4, loads W 1 L 8 | 0.038 | 0.042 | 0.042 |
| C2/C1 | 4 + 1 MIM units of 7.9 um | 0.0001 | 0.0001 | 0.0002 |
| all mirrors together (mirror, copies, converter) | | 1.161 | 1.081 | 1.377 |
| all elements | | 1.193 | 1.118 | 1.406 |

The mirrors' line in the budget is 0.3 C at 3 sigma for all of them together. jt_ptat's pfet
mirror, the integrator's nfet and pfet copies and the I_PTAT copy are each above it alone; the
exchanged converter units are not. The pair is above its own 0.5 C line.

### Thirty samples

The spread bench at tt on the sign-off's 30 samples, on the extracted core (the clean-clone run on
commit 8df8c95): f_PTAT at 30 C has a sigma/mean of 3.24 % against the 4 % of untrimmed_spread. The
trimmed error at 70 C has a mean of -0.09 C and a sigma of 1.15 C, from -3.35 to +2.33 C; at 0 C
the mean is +0.24 C and the sigma 0.90 C, from -1.58 to +2.75 C. Sample 11 reads +2.75 C at 0 C
and -3.35 C at 70 C, and sample 5 +2.33 C at 70 C, beyond 2.0 C. The 70 C sigma agrees with the
shares' 1.19 C. untrimmed_spread is met, and mismatch_trimmed_error stands in signoff/pending. On
the schematic core (the clean-clone run on commit 1e860d5) the same seeds gave 2.83 % and a sigma
of 1.01 C at 70 C, with two samples beyond 2.0 C; the extraction lists the core's devices in
another order than the schematic, so a seed need not give a device the same draw on both.

The shares take a launch of their own (spread_shares, 361 CPU s on the schematic), because under
the kit's HSPICE compatibility mode each point of the DC sweep solves from scratch, about 50 CPU s
a sweep against 4 s without it.

## Release

`signoff run signoff/jewel_therm.toml --release` was last run in the project tree on commit b659270,
before the ring was closed through its restoring stage, and ended in SIGNOFF FAIL, because a release
allows no pending row; it has not been run since. The clean-clone run on commit f4da259 ended in
SIGNOFF FAIL for signoff/jewel_therm.toml: ripple_shift and ripple_settled, then still in the
pending list, held at every corner, and a pending row under which nothing fails is itself a
failure, and supply_settled_high missed at tt (-0.107 C). The next commit took the two rows out
and listed supply_settled_high; .ci/run was not run on it. Five rows stand open in
signoff/pending: mismatch_trimmed_error, conversion_settled, supply_settled,
supply_settled_high and ripple_shift_windows, with their figures there. The drawn core's
configuration, signoff/jt_ptat.toml, ended in SIGNOFF PASS in that run; it was not run with
--release.

## Simulation time

Time of each bench at each corner, one thread an ngspice run (gear, reltol 1e-3), in the
clean-clone sign-off run of .ci/run on commit f4da259, with jt_ptat from its extraction: the span
from the first to the last file that the bench wrote in its run folder, the sum of the launches
where a corner has several. The sign-off kept the machine's 8 cores busy through most of that run,
so each bench held one core and its span stands close to its CPU time; the span leaves out the
.lib call before the first file. The whole-loop runs without ripple have a DC supply and a 10 ns
ceiling on the time step, the open-loop probe a 100 ns ceiling, and the ripple bench's two runs
the pulsed supply with a 2 ns step and ceiling over 170 us.

| Bench | tt | ss_cold | ff_hot | Runs a corner |
|---|---|---|---|---|
| ptat_vr | 393 s | 350 s | 362 s | one deck, 0, 30 and 70 C at the corner's supply and the other two supply ends at 30 C |
| ptat_startup | 52 s | 52 s | 58 s | 0 and 70 C |
| phases | 36 s | 39 s | 40 s | |
| vco_curve | 176 s | 130 s | 133 s | |
| vco_start | 590 s | | | 32 samples at 0 and 70 C, two points each |
| integrator | 4 s | 4 s | 4 s | |
| converter_charge | 374 s | 281 s | 351 s | |
| regulator_step | 88 s | 89 s | 90 s | |
| leakage | 8 s | 8 s | 7 s | |
| conversion | 1706 s | 1714 s | 1684 s | 0, 30 and 70 C, each with the trim |
| conversion_supply | 1289 s | 1208 s | 1316 s | the trim and four points in one launch |
| supply | 586 s | 625 s | 641 s | 1.62 and 1.98 V |
| ripple | 1375 s | 1253 s | 1442 s | quiet and under ripple, 170 us each on a 2 ns ceiling |
| loop_step | 360 s | 375 s | 399 s | |
| startup | 1188 s | 1128 s | 1312 s | 0 and 70 C, 330 us each from the ramp |
| power | 277 s | | | |
| spread | 3762 s | | | 30 samples, 125 s a sample |
| model | 1183 s | 1177 s | 1148 s | 0 and 70 C, each with the trim on transistors |
| model_mismatch | 402 s | | | 200 draws in the model |
| counter_bench | 7 s | | | no corners |
| counter_flow | 585 s | | | no corners; the slow and fast corners in one flow |

The three faults of the macro's configuration took 536 s of wall time in the same run. The whole
sign-off took 536.1 CPU minutes (GNU time over .ci/run on commit f4da259, user and system, which
adds the package install, the tests, the layout and the .lib call of every launch) and 82.8 minutes
of wall time on 8 cores, against the 200 CPU minutes that a 2-core machine can run in CI's 120
minutes: the budget is missed. The machine of that run was slower than the one before: the benches
whose circuits and decks did not change (ptat_vr, phases, converter_charge, regulator_step) took
2.1 to 3.0 times their spans in the run on commit b7efc11, which took 199.3 CPU minutes and 31.7
minutes of wall time. At those factors the run on f4da259 would stand near 180 to 255 CPU minutes
on the earlier machine, so the budget stays open either way; the ripple bench's 2 ns ceiling and
170 us runs are its main addition. Runs on one machine also differed by about 10 % from one to the
next (188.7 to 213.6 CPU minutes on the earlier machine for unchanged benches).
The run on commit aab3cee, before the ring was closed through its restoring stage, took 164.4 CPU
minutes on the earlier machine.

In the run on 8df8c95 a whole-loop point with its probes cost 110 to 114 s as a fifth of
conversion_supply's launch (1.84 to 1.90 CPU minutes), against 102 to 107 s in the run on aab3cee.

Before the open loop's cut, in the clean-clone run on commit 1e860d5 (schematic core), a point cost 98 to 108 s as a fifth of
conversion_supply's launch (1.64 to 1.80 CPU minutes), 99 to 106 s for the conversion at 30 C,
whose launch holds the trim alone, and 103 to 116 s for the conversion's launches at 0 and 70 C,
which hold two. ff_hot, where the ring runs fastest, is the dearest corner: on a quiet machine its
conversion at 70 C took 214 CPU s (GNU time over `signoff sim`, 1.78 CPU minutes a point), split
into 23 s for the two rings' curves (eight VCTRL values of 20 us), 73 s for the two 140 us open
loops and 117 s for the two 120 us loops. The probes were then cut to 16 us a ring point and
125 us of open loop. The same conversion took 221 CPU s beside seven other runs on the 8 cores
(ring 18 s, open loop 75 s, loop 128 s, against the loop's 117 s on the quiet machine), which puts
it near 202 CPU s on a quiet machine, 1.69 CPU minutes a point. The ring's 16 us then lost the
0.500 V point at tt, 0 C and 1.62 V in the clean-clone run on commit 4c952aa, where the lock at
0.344 MHz fell below the curve's first point and conversion_supply failed, so the ring points are
back at 20 us and only the open loop's cut stays: about 1.73 CPU minutes a point at ff_hot. The
cut moved the figures at 70 C as follows (all beside the same load, both cuts together):

| Corner, 70 C | trimmed error, 140 us | trimmed error, 125 us | halves (trim, point), 140 us | halves, 125 us |
|---|---|---|---|---|
| tt | +0.446 C | +0.445 C | -0.067, -0.015 C | -0.075, +0.022 C |
| ss_cold | +0.251 C | +0.198 C | -0.015, +0.204 C | -0.043, +0.160 C |
| ff_hot | +0.676 C | +0.612 C | -0.108, -0.017 C | -0.053, -0.008 C |

The supply bench at ff_hot read halves of -0.082 and -0.069 C before the cut and -0.076 and
-0.046 C after it. A start that moves the trimmed error by 0.05 C is the wander after lock
(conversion_settled) seen from another start, not the probe's error.

The open loop's length is set by X, which the supply ramp leaves 0.33 V above VREF, which packets
drain until it crosses VREF, and which then rings with its regulator; at 140 us X is within about
1 mV of its final value (tt, 30 C). The core's own nodes are within 0.1 mV from about 80 us. A start
at the lock would save a further 30 us of the settle, but the lock prediction that would give it
needs a second open-loop run of 100 us.
