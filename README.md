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
                             | VCTRL              ^ VREF                   ^
                             v                                             |
                        +--------+  CLKOUT                                 |
                        | jt_vco |-----------------------------------------+---> FPTAT
                        +--------+
```

## Results

Every figure below comes from the schematic (hand-written netlists with junction areas and
estimated wire loads), from the bench and corner named beside it, in the sign-off run of .ci/run
on a clean clone. The halves of the window moved by up to 0.09 C between two runs of the same
circuit whose probes differed by one 0 V ammeter, so they sit near their 0.1 C limit. The whole-loop benches run at
tt alone so far; their rows at ss_cold and ff_hot stand in signoff/pending.

| Figure | Value | Bench | Corner | Limit |
|---|---|---|---|---|
| f_PTAT at 30 C, 1.8 V | 0.3584 MHz | conversion | tt | 0.31 to 0.41 MHz |
| f_PTAT at 0 and 70 C | 0.3230, 0.4069 MHz | conversion | tt | 0.25 to 0.50 MHz |
| trimmed error at 0 and 70 C (trim at 30 C, 1.8 V) | +0.00, +0.98 C | conversion | tt | ±2.0 C |
| trimmed error at 0 C, 1.62 and 1.98 V | -0.32, +0.35 C | conversion | tt | ±2.0 C |
| trimmed error at 70 C, 1.62 and 1.98 V | +0.85, +1.21 C | conversion | tt | ±2.0 C |
| halves of the 50 us window at 0, 30 and 70 C | +0.048, -0.092, +0.019 C | conversion | tt | ±0.1 C |
| supply shift, 1.62 to 1.98 V at 30 C | +0.51 C | supply | tt | ±1.0 C |
| shift from 1.8 V to 1.62 V and to 1.98 V | -0.27, +0.24 C | supply | tt | |
| ripple shift, 100 mVpp at 12.5 MHz | +0.005 C | ripple | tt | ±0.5 C |
| FPTAT periods without a PHI1F pulse under ripple | 0 | ripple | tt | 0 |
| halves of the quiet run's window | -0.039 C | ripple | tt | ±0.1 C |
| start-up from the supply ramp, 0 and 70 C | 160, 234 us | startup | tt | 400 us |
| loop overshoot on a 40 mV step of VREF | 48.8 % (missed) | loop_step | tt | 25 % |
| analog core power, 27 C, 1.8 V | 0.882 uW | power | tt | 1.1 uW |
| regulator overshoot | 0.9 to 2.5 % | regulator_step | tt, ss_cold, ff_hot | 25 % |
| PTAT start-up, 0 and 70 C, the later | 69 us | ptat_startup | tt | 100 us |
| V_R/(U_T ln 5) at 30 C | 1.188 | ptat_vr | tt | |
| V_R/T at 0 and 70 C against 30 C | +0.075, +0.083 % | ptat_vr | tt | ±0.11, ±0.09 % |
| ratio k (8/7 drawn) | 1.1418 | integrator | tt | |
| charge per period over C1 Vref, drift over 0.34 to 0.42 MHz and 0 to 70 C | 0.027 % | converter_charge | tt | 0.1 % |
| non-overlap gap | 4.9 ns | phases | tt | 3 ns or more |
| ring top frequency, restoring hysteresis | 1.18 MHz, 905 mV | vco_curve | tt | 0.6 to 2.0 MHz, 100 mV |

Block currents in lock at tt, 27 C and 1.8 V (power): the FREF phase generator 124 nA, jt_ptat
66 nA, jt_integrator 41 nA, jt_vco 114 nA, the FPTAT phase generator 49 nA and jt_converter 96 nA
with the 28 nA of bias that it takes from jt_ptat. At ss_cold and ff_hot the block benches give
the figures in their rows (the sign-off's report); the misses there, ptat_flat_0 at ss_cold and
ptat_flat_70 at ff_hot, stand in signoff/pending with the rest.

## Design

A weak-inversion beta multiplier (jt_ptat) sets a PTAT current with a resistor made of the
capacitor C2 switched at f_ref. A switched-capacitor converter (jt_converter) draws the charge
C1 Vref from a node held at Vref once each period of f_PTAT. The integrator (jt_integrator)
compares k I_PTAT with the converter's current and tunes the current-starved ring (jt_vco) until
they match, so that

    f_PTAT = k (C2/C1) (f_ref/Vref) n U_T ln 5,   C2/C1 = 4, f_ref = 1 MHz, Vref = 0.6 V


| Cell | Function |
|---|---|
| jt_ptat | beta multiplier with the 1:5 pair as 2:10 units, cascoded mirror and copies, start-up, C2 switches and the MIM array of C2, C1 and dummies |
| jt_phases | input buffer and non-overlapping two-phase clock, used on FREF and on FPTAT |
| jt_integrator | current subtractor with the ratio k = 8/7 at one-eighth scale, and the 1.2 pF loop capacitor |
| jt_vco | three-stage current-starved ring with its own reference, current-limited Schmitt restoring stage, and a start-up boost into VCTRL |
| jt_converter | C1 switches, node X held at Vref by an amplifier and a pfet pass device, hold capacitor, cascoded output mirror |

The top level, circuit/jewel_therm.sp, wires the blocks with estimated wire loads.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | 0 V |
| VREF | input | 0.6 V, drives only a gate |
| FREF | input | 1 MHz, VDDA levels |
| FPTAT | output | VDDA levels |

## Set-up and use

The project needs ngspice and `signoff`, the sign-off command installed on the design machine.
Only a run whose last line is SIGNOFF PASS is signed off. On a fresh machine these two commands
do all the set-up that they need:

    make conversion     # the trim at 30 C and 1.8 V on the whole loop at tt; prints f_ptat_mhz and reading_c
    make test           # the project's pytest cases

`make signoff` runs the whole sign-off, `make sim BENCH=name CORNER=tt` one bench at one corner.
Rows and parts that are not met or not built yet stand in signoff/pending with their reason.

## Whole-loop benches

Each whole-loop bench except startup begins with two probes at each of its conditions: the
ring's curve from short runs of jt_vco alone, and a 160 us run of the open loop with VCTRL held.
The loop then starts from the open loop's node voltages, with VCTRL at the formula's lock
frequency, settles for 100 us and averages f_PTAT over the whole periods of the next 50 us. The
conversion bench runs the trim at 30 C and 1.8 V and the point in one ngspice launch. These
benches run at tt alone for now; at ss_cold and ff_hot they stop with an error, and their rows
stand in signoff/pending.

## Simulation time

CPU time of each bench at tt on this machine, one thread a run (ngspice with gear, reltol 1e-3
and a 100 ns ceiling on the time step in the whole-loop runs), as GNU time gave it for one run
of `signoff sim` (block benches) or of the bench's command (whole loop) at tt.

| Bench | CPU time at tt | Runs at tt |
|---|---|---|
| ptat_vr | 223 s | one deck, 0, 30 and 70 C and both supply ends |
| ptat_startup | 28 s | 0 and 70 C |
| phases | 22 s | |
| vco_curve | 43 s | |
| integrator | 3 s | |
| converter_charge | 35 s | |
| regulator_step | 11 s | |
| conversion at 30 C | 179 s | the trim alone |
| conversion at 0 C | 396 s | the trim and the point |
| conversion at 70 C | 424 s | the trim and the point |
| supply | 604 s | 1.8, 1.62 and 1.98 V |
| ripple | 328 s | quiet, and under ripple at a 2 ns step |
| power | 237 s | |
| loop_step | 143 s | |
| startup | 167 s | one run of 450 us from the ramp |

The whole loop runs at about 1.3 CPU minutes per 100 us simulated (80 us of loop took 61 s at tt
and 30 C), against the architecture's estimate of 1. Against the architecture's run table, each
loop run is 150 us rather than 80 us, because 30 and 50 us of settling left the halves of the
window 1.3 and 0.5 C apart at 30 C, and each condition adds about 70 s of probes. The whole
sign-off, with the whole-loop benches at tt alone, took 12.2 minutes of wall time on this
machine's 8 cores and 88 CPU minutes, about 44 minutes on 2 cores. At three corners the whole-loop
benches would take about three times their tt time, which would pass 120 minutes on 2 cores; the
probes, shared between the trim and its points, and a faster converter mode that allows a shorter
settle are the first cuts.
