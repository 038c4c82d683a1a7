# jewel-therm

jewel-therm is a temperature-sensor macro for a wearable skin-patch SoC on SKY130. It is a
frequency-locked loop whose output f_PTAT, near 0.36 MHz at 30 C, is proportional to absolute
temperature. A window counter reads f_PTAT against the 1 MHz reference clock, and a gain word
written once at 30 C scales the count to kelvin.

## Design

A weak-inversion beta multiplier (jt_ptat) sets a PTAT current with a resistor made of the
capacitor C2 switched at f_ref. A switched-capacitor converter (jt_converter) draws the charge
C1 Vref from a node held at Vref once each period of f_PTAT. The integrator (jt_integrator)
compares k I_PTAT with the converter's current and tunes the current-starved ring (jt_vco) until
they match, so that

    f_PTAT = k (C2/C1) (f_ref/Vref) n U_T ln 5,   C2/C1 = 4, f_ref = 1 MHz, Vref = 0.6 V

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

| Cell | Function |
|---|---|
| jt_ptat | beta multiplier with the 1:5 pair as 2:10 units, cascoded mirror and copies, start-up, C2 switches and the MIM array of C2, C1 and dummies |
| jt_phases | input buffer and non-overlapping two-phase clock, used on FREF and on FPTAT |
| jt_integrator | current subtractor with the ratio k at quarter scale and the loop capacitor |
| jt_vco | three-stage current-starved ring and current-limited Schmitt restoring stage |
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

## Results

Figures of the block benches on the schematic, with estimated wire loads. The loop is not closed
yet, so no figure of the whole loop is given.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| V_R/(U_T ln 5) at 30 C | ptat_vr | 1.188 | 1.192 | 1.183 | |
| V_R/T at 0 C against 30 C | ptat_vr | +0.075 % | +0.120 % | +0.017 % | ±0.11 % |
| V_R/T at 70 C against 30 C | ptat_vr | +0.083 % | +0.046 % | +0.134 % | ±0.09 % |
| I_PTAT at 30 C | ptat_vr | 26.2 nA | 30.0 nA | 22.8 nA | |
| PTAT start-up, 0 and 70 C | ptat_startup | 69 us | 63 us | 83 us | 100 us |
| non-overlap gap | phases | 4.9 ns | 8.5 ns | 3.2 ns | 3 ns or more |
| ring top frequency | vco_curve | 1.18 MHz | 1.11 MHz | 1.26 MHz | 0.6 to 2.0 MHz |
| K_vco near lock at 0 C | vco_curve | 5.2 MHz/V | 5.9 MHz/V | 7.0 MHz/V | |
| restoring hysteresis | vco_curve | 898 mV | 636 mV | 1164 mV | 100 mV or more |
| ratio k (9/8 drawn) | integrator | 1.1242 | 1.1242 | 1.1241 | |
| charge per period, drift over 0.34 to 0.42 MHz and 0 to 70 C | converter_charge | 0.023 % | | | 0.1 % |
| regulator overshoot | regulator_step | 2.2 % | 0.7 % | 4.1 % | 25 % |

Supply currents at tt and 1.8 V are 129 nA for jt_phases at 1 MHz, 115 nA for jt_vco at lock and
30 C, and 98 nA for jt_converter at 0.37 MHz with its 28 nA of bias. The misses and the parts not
built yet stand in signoff/pending.

## Set-up and use

The project needs ngspice and `signoff`, the sign-off command installed on the design machine.
Only a run whose last line is SIGNOFF PASS is signed off.

    make signoff        # the whole sign-off at the three corners; its last line is the verdict
    make test           # the project's pytest cases

`make sim BENCH=name CORNER=tt` runs one bench at one corner. Rows and
parts that are not met or not built yet stand in signoff/pending with their reason. The
whole-loop benches (conversion, supply, ripple, startup, power, loop_step and spread) rejoin the
configuration once the loop locks.
