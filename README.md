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
| jt_converter | C1 switches, node X held at Vref by an amplifier and follower, hold capacitor, cascoded output mirror |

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

RESULTS

## Set-up and use

The project needs ngspice and `signoff`, the sign-off command installed on the design machine.
Only a run whose last line is SIGNOFF PASS is signed off.

    make conversion     # conversion at the typical corner and 30 C: prints f_PTAT and the trimmed reading
    make test           # the project's pytest cases

`make signoff` runs the whole sign-off, and `make sim BENCH=name CORNER=tt` runs one bench at one
corner. Rows and parts that are not met or not built yet stand in signoff/pending with their reason.
