# jewel-therm datasheet

doc/datasheet.py writes this file from doc/datasheet.in.md and the figures of the clean-clone run of .ci/run on commit f4da259; edit the
template, not this file.

jewel-therm is a temperature-sensor macro for SKY130. A frequency-locked loop runs at f_PTAT,
proportional to absolute temperature and near 0.37 MHz at 30 C, against a 1 MHz reference clock. A
window counter counts f_PTAT over a pin-set number of reference cycles, and a gain word written
once at 30 C in production scales the count to kelvin. The analog core draws 0.975 uW at tt, 27 C
and 1.8 V. After that one trim the nominal part reads within 2 C from 0 to 70 C at 1.62 to 1.98 V;
mismatched samples miss that figure (the row mismatch_trimmed_error, section Mismatch).

## Design

A weak-inversion beta multiplier (jt_ptat) holds V_R = n U_T ln 5 across a resistor made of the
capacitor C2 switched at f_ref, so that its current I_PTAT = C2 f_ref V_R is PTAT. A
switched-capacitor converter (jt_converter) draws the charge C1 Vref from a node X held at Vref
once each period of f_PTAT. The integrator (jt_integrator) compares k I_PTAT with the converter's
current and tunes a current-starved ring (jt_vco) until they match:

    f_PTAT = k (C2/C1) (f_ref/Vref) n U_T ln 5,   k = 8/7, C2/C1 = 4, f_ref = 1 MHz, Vref = 0.6 V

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

The core (jt_ptat) is drawn: its pair stands as 2 and 10 units in one common-centroid row with
dummies, and its MIM array holds C1 in the centre, the four C2 units on its sides and a full ring
of dummies. Every bench that holds jt_ptat simulates its Magic extraction; the other blocks are
hand-written schematics with estimated wire loads.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V |
| VSSA | ground | 0 V |
| VREF | input | 0.6 V, drives only a gate |
| FREF | input | 1 MHz, VDDA levels |
| FPTAT | output | VDDA levels, 0.25 to 0.50 MHz from 0 to 70 C |

The window counter (README, Window counter and trim) takes FREF and FPTAT and gives a 16-bit
reading in 1/64 K steps.

## Operation

After the supply ramp the loop locks within the start-up row's 400 us. A conversion counts f_PTAT
over WINDOW cycles of FREF; at the full 4095-cycle window one count is about 0.2 C. In production
the part is held at 30 C, one code is read, and the trim procedure (`make trim CODE=... TEMP=30`)
returns the gain word; the reading is then the count times the gain word.

## Results

Every row of the specification at each corner, from the clean-clone run of .ci/run on commit f4da259. Min, typical (the median) and max
are taken over the row's points at that corner (temperatures, supply ends, samples). The view
says which netlist made the figure: the extracted core (jt_ptat from its layout, the other blocks
schematic), the schematic, the model, the counter's RTL or its routed layout. Rows that are not
met stand in signoff/pending with their reasons.

| Row | Corner | Min | Typical | Max | Limit | Unit | Status | View |
|---|---|---|---|---|---|---|---|---|
| trimmed_error | tt | -0.04737 | 0 | 0.1294 | -2 to 2 | C | met | extracted core |
| trimmed_error | ss_cold | 0 | 0.05877 | 0.09032 | -2 to 2 | C | met | extracted core |
| trimmed_error | ff_hot | -0.1521 | 0 | 0.315 | -2 to 2 | C | met | extracted core |
| trimmed_error_1c | tt | -0.04737 | 0 | 0.1294 | -1 to 1 | C | met (stretch) | extracted core |
| trimmed_error_1c | ss_cold | 0 | 0.05877 | 0.09032 | -1 to 1 | C | met (stretch) | extracted core |
| trimmed_error_1c | ff_hot | -0.1521 | 0 | 0.315 | -1 to 1 | C | met (stretch) | extracted core |
| f_ptat_typical | tt | 0.3736 | 0.3736 | 0.3736 | 0.31 to 0.41 | MHz | met | extracted core |
| f_ptat_range | tt | 0.3366 | 0.3736 | 0.4231 | 0.25 to 0.5 | MHz | met | extracted core |
| f_ptat_range | ss_cold | 0.3407 | 0.378 | 0.428 | 0.25 to 0.5 | MHz | met | extracted core |
| f_ptat_range | ff_hot | 0.332 | 0.3686 | 0.4176 | 0.25 to 0.5 | MHz | met | extracted core |
| untrimmed_spread | tt | 0.02541 | 0.02541 | 0.02541 | at most 0.04 |  | met | extracted core |
| supply_shift | tt | 0.8134 | 0.8134 | 0.8134 | -1 to 1 | C | met | extracted core |
| supply_shift | ss_cold | 0.8525 | 0.8525 | 0.8525 | -1 to 1 | C | met | extracted core |
| supply_shift | ff_hot | 0.8689 | 0.8689 | 0.8689 | -1 to 1 | C | met | extracted core |
| ripple_shift | tt | 0.04264 | 0.04264 | 0.04264 | -0.5 to 0.5 | C | met | extracted core |
| ripple_shift | ss_cold | -0.05558 | -0.05558 | -0.05558 | -0.5 to 0.5 | C | met | extracted core |
| ripple_shift | ff_hot | 0.3699 | 0.3699 | 0.3699 | -0.5 to 0.5 | C | met | extracted core |
| startup_time | tt | 165.8 | 199.6 | 233.5 | at most 400 | us | met | extracted core |
| startup_time | ss_cold | 192 | 212.7 | 233.4 | at most 400 | us | met | extracted core |
| startup_time | ff_hot | 133.2 | 184.2 | 235.2 | at most 400 | us | met | extracted core |
| core_power | tt | 0.975 | 0.975 | 0.975 | at most 1.1 | uW | met | extracted core |
| loop_overshoot | tt | 8.504 | 8.504 | 8.504 | at most 25 | % | met | extracted core |
| loop_overshoot | ss_cold | 13.46 | 13.46 | 13.46 | at most 25 | % | met | extracted core |
| loop_overshoot | ff_hot | 5.762 | 5.762 | 5.762 | at most 25 | % | met | extracted core |
| regulator_overshoot | tt | 3.08 | 3.08 | 3.08 | at most 25 | % | met | schematic |
| regulator_overshoot | ss_cold | 2.036 | 2.036 | 2.036 | at most 25 | % | met | schematic |
| regulator_overshoot | ff_hot | 4.093 | 4.093 | 4.093 | at most 25 | % | met | schematic |
| ptat_startup | tt | 56.96 | 58.17 | 59.39 | at most 100 | us | met | extracted core |
| ptat_startup | ss_cold | 35.89 | 45.48 | 55.08 | at most 100 | us | met | extracted core |
| ptat_startup | ff_hot | 66.08 | 68.62 | 71.17 | at most 100 | us | met | extracted core |
| model_agreement | tt | 0.0133 | 0.0495 | 0.0857 | -0.5 to 0.5 | C | met | model against the extracted core |
| model_agreement | ss_cold | -0.011 | 0.0443 | 0.0996 | -0.5 to 0.5 | C | met | model against the extracted core |
| model_agreement | ff_hot | -0.015 | 0.00235 | 0.0197 | -0.5 to 0.5 | C | met | model against the extracted core |
| model_3sigma_error | tt | 3.502 | 3.502 | 3.502 | at most 1.5 | C | missed (stretch) | model |
| counter_bench_failures | tt | 0 | 0 | 0 | at most 0 |  | met | RTL |
| counter_reset_unknowns | tt | 0 | 0 | 0 | at most 0 |  | met | RTL |
| counter_setup_slack | tt | 493.1 | 493.1 | 493.1 | at least 0 | ns | met | routed counter |
| counter_hold_slack | tt | 0.139 | 0.139 | 0.139 | at least 0 | ns | met | routed counter |
| counter_route_violations | tt | 0 | 0 | 0 | at most 0 |  | met | routed counter |
| model_f_ptat_30 | tt | 0.3739 | 0.3739 | 0.3739 | 0.31 to 0.41 | MHz | met | model against the extracted core |
| trimmed_error_supply | tt | -0.4837 | 0.1232 | 0.4934 | -2 to 2 | C | met | extracted core |
| trimmed_error_supply | ss_cold | -0.5291 | 0.03974 | 0.5902 | -2 to 2 | C | met | extracted core |
| trimmed_error_supply | ff_hot | -0.7004 | 0.1529 | 0.6878 | -2 to 2 | C | met | extracted core |
| mismatch_trimmed_error | tt | -2.261 | 0.0682 | 1.98 | -2 to 2 | C | missed | extracted core |
| supply_settled | tt | 0.05182 | 0.05182 | 0.05182 | -0.1 to 0.1 | C | met | extracted core |
| supply_settled | ss_cold | 0.1134 | 0.1134 | 0.1134 | -0.1 to 0.1 | C | missed | extracted core |
| supply_settled | ff_hot | -0.1898 | -0.1898 | -0.1898 | -0.1 to 0.1 | C | missed | extracted core |
| supply_settled_high | tt | -0.1071 | -0.1071 | -0.1071 | -0.1 to 0.1 | C | missed | extracted core |
| supply_settled_high | ss_cold | -0.04811 | -0.04811 | -0.04811 | -0.1 to 0.1 | C | met | extracted core |
| supply_settled_high | ff_hot | -0.06809 | -0.06809 | -0.06809 | -0.1 to 0.1 | C | met | extracted core |
| ripple_settled | tt | -0.0518 | -0.0518 | -0.0518 | -0.1 to 0.1 | C | met | extracted core |
| ripple_settled | ss_cold | 0.05972 | 0.05972 | 0.05972 | -0.1 to 0.1 | C | met | extracted core |
| ripple_settled | ff_hot | -0.04948 | -0.04948 | -0.04948 | -0.1 to 0.1 | C | met | extracted core |
| ripple_shift_windows | tt | 0.2436 | 0.2436 | 0.2436 | -0.5 to 0.5 | C | met | extracted core |
| ripple_shift_windows | ss_cold | -0.2608 | -0.2608 | -0.2608 | -0.5 to 0.5 | C | met | extracted core |
| ripple_shift_windows | ff_hot | 0.5673 | 0.5673 | 0.5673 | -0.5 to 0.5 | C | missed | extracted core |
| ripple_quiet_windows | tt | 0.1019 | 0.1019 | 0.1019 | at most 0.2 | C | met | extracted core |
| ripple_quiet_windows | ss_cold | 0.05668 | 0.05668 | 0.05668 | at most 0.2 | C | met | extracted core |
| ripple_quiet_windows | ff_hot | 0.09007 | 0.09007 | 0.09007 | at most 0.2 | C | met | extracted core |
| conversion_settled | tt | -0.05599 | -0.0415 | 0.04678 | -0.1 to 0.1 | C | met | extracted core |
| conversion_settled | ss_cold | -0.1695 | -0.0338 | 0.1203 | -0.1 to 0.1 | C | missed | extracted core |
| conversion_settled | ff_hot | -0.2131 | -0.1696 | -0.109 | -0.1 to 0.1 | C | missed | extracted core |
| ripple_runts | tt | 0 | 0 | 0 | 0 to 0 |  | met | extracted core |
| ripple_runts | ss_cold | 0 | 0 | 0 | 0 to 0 |  | met | extracted core |
| ripple_runts | ff_hot | 0 | 0 | 0 | 0 to 0 |  | met | extracted core |
| ptat_flat_70 | tt | -6.594e-05 | -6.594e-05 | -6.594e-05 | -0.09 to 0.09 | % | met | extracted core |
| ptat_flat_70 | ss_cold | -0.02663 | -0.02663 | -0.02663 | -0.09 to 0.09 | % | met | extracted core |
| ptat_flat_70 | ff_hot | 0.03181 | 0.03181 | 0.03181 | -0.09 to 0.09 | % | met | extracted core |
| ptat_flat_0 | tt | 0.06701 | 0.06701 | 0.06701 | -0.11 to 0.11 | % | met | extracted core |
| ptat_flat_0 | ss_cold | 0.1045 | 0.1045 | 0.1045 | -0.11 to 0.11 | % | met | extracted core |
| ptat_flat_0 | ff_hot | 0.01863 | 0.01863 | 0.01863 | -0.11 to 0.11 | % | met | extracted core |
| ptat_supply_low | tt | -0.04176 | -0.04176 | -0.04176 | -0.1 to 0.1 | % | met | extracted core |
| ptat_supply_low | ss_cold | -0.03799 | -0.03799 | -0.03799 | -0.1 to 0.1 | % | met | extracted core |
| ptat_supply_low | ff_hot | -0.05126 | -0.05126 | -0.05126 | -0.1 to 0.1 | % | met | extracted core |
| ptat_supply_high | tt | 0.03968 | 0.03968 | 0.03968 | -0.1 to 0.1 | % | met | extracted core |
| ptat_supply_high | ss_cold | 0.03273 | 0.03273 | 0.03273 | -0.1 to 0.1 | % | met | extracted core |
| ptat_supply_high | ff_hot | 0.04614 | 0.04614 | 0.04614 | -0.1 to 0.1 | % | met | extracted core |
| phases_gap | tt | 4.878 | 4.878 | 4.878 | at least 3 | ns | met | schematic |
| phases_gap | ss_cold | 8.48 | 8.48 | 8.48 | at least 3 | ns | met | schematic |
| phases_gap | ff_hot | 3.218 | 3.218 | 3.218 | at least 3 | ns | met | schematic |
| phases_gap_long | tt | 4.893 | 4.893 | 4.893 | at most 50 | ns | met | schematic |
| phases_gap_long | ss_cold | 8.523 | 8.523 | 8.523 | at most 50 | ns | met | schematic |
| phases_gap_long | ff_hot | 3.233 | 3.233 | 3.233 | at most 50 | ns | met | schematic |
| vco_top | tt | 1.184 | 1.184 | 1.184 | 0.6 to 2 | MHz | met | schematic |
| vco_top | ss_cold | 1.061 | 1.061 | 1.061 | 0.6 to 2 | MHz | met | schematic |
| vco_top | ff_hot | 1.3 | 1.3 | 1.3 | 0.6 to 2 | MHz | met | schematic |
| vco_start_top | tt | 5 | 8 | 13 | at least 3 |  | met | schematic |
| vco_start_mid | tt | 8 | 11 | 16 | at least 3 |  | met | schematic |
| vco_hysteresis | tt | 914.3 | 914.3 | 914.3 | at least 100 | mV | met | schematic |
| vco_hysteresis | ss_cold | 658.3 | 658.3 | 658.3 | at least 100 | mV | met | schematic |
| vco_hysteresis | ff_hot | 1168 | 1168 | 1168 | at least 100 | mV | met | schematic |
| converter_drift | tt | 0.03177 | 0.03177 | 0.03177 | at most 0.1 | % | met | schematic |
| converter_drift | ss_cold | 0.02981 | 0.02981 | 0.02981 | at most 0.1 | % | met | schematic |
| converter_drift | ff_hot | 0.04259 | 0.04259 | 0.04259 | at most 0.1 | % | met | schematic |
| toggle_held | tt | 0.0138 | 0.0138 | 0.0138 | at most 1 | % | met | schematic |
| toggle_held | ss_cold | 0.01942 | 0.01942 | 0.01942 | at most 1 | % | met | schematic |
| toggle_held | ff_hot | 0.01005 | 0.01005 | 0.01005 | at most 1 | % | met | schematic |
| leakage_r | tt | 0.02078 | 0.02078 | 0.02078 | -0.05 to 0.05 | % | met | extracted core |
| leakage_r | ss_cold | 0.01816 | 0.01816 | 0.01816 | -0.05 to 0.05 | % | met | extracted core |
| leakage_r | ff_hot | 0.02398 | 0.02398 | 0.02398 | -0.05 to 0.05 | % | met | extracted core |
| leakage_vctrl | tt | -0.004059 | -0.004059 | -0.004059 | -0.05 to 0.05 | % | met | extracted core |
| leakage_vctrl | ss_cold | -0.003541 | -0.003541 | -0.003541 | -0.05 to 0.05 | % | met | extracted core |
| leakage_vctrl | ff_hot | -0.004692 | -0.004692 | -0.004692 | -0.05 to 0.05 | % | met | extracted core |
| leakage_x | tt | -9.269e-05 | -9.269e-05 | -9.269e-05 | -0.05 to 0.05 | % | met | extracted core |
| leakage_x | ss_cold | -8.085e-05 | -8.085e-05 | -8.085e-05 | -0.05 to 0.05 | % | met | extracted core |
| leakage_x | ff_hot | -0.0001071 | -0.0001071 | -0.0001071 | -0.05 to 0.05 | % | met | extracted core |
| integrator_k_0 | tt | -0.01007 | -0.01007 | -0.01007 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_0 | ss_cold | -0.00832 | -0.00832 | -0.00832 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_0 | ff_hot | -0.0127 | -0.0127 | -0.0127 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_70 | tt | 0.01051 | 0.01051 | 0.01051 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_70 | ss_cold | 0.00832 | 0.00832 | 0.00832 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_70 | ff_hot | 0.01314 | 0.01314 | 0.01314 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_low | tt | -0.009196 | -0.009196 | -0.009196 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_low | ss_cold | 0 | 0 | 0 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_low | ff_hot | -0.01839 | -0.01839 | -0.01839 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_high | tt | 0.009196 | 0.009196 | 0.009196 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_high | ss_cold | 0.01839 | 0.01839 | 0.01839 | -0.05 to 0.05 | % | met | schematic |
| integrator_k_high | ff_hot | 0 | 0 | 0 | -0.05 to 0.05 | % | met | schematic |

## Trimmed error at 70 C

The trimmed error at 70 C, trimmed at 30 C and 1.8 V, at each corner and supply end: the
transistors from the conversion and conversion_supply benches (extracted core, the clean-clone run of .ci/run on commit f4da259) and the
model's sweep at 1.8 V (doc/model_sweep.csv). The terms behind it, block by block, are in the
README, section Trimmed error at 70 C.

| Corner | 1.62 V | 1.8 V | 1.98 V | model, 1.8 V |
|---|---|---|---|---|
| tt | -0.23 C | +0.13 C | +0.49 C | +0.16 C |
| ss_cold | -0.53 C | +0.06 C | +0.45 C | +0.10 C |
| ff_hot | -0.09 C | +0.31 C | +0.69 C | +0.26 C |

## Power

The analog core draws 0.975 uW at tt, 27 C and 1.8 V in lock (power bench, extracted core,
the clean-clone run of .ci/run on commit f4da259). Block currents from the same run:

| Block | Current (nA) |
|---|---|
| reference | 124.6 |
| ptat | 76.4 |
| integrator | 47.6 |
| vco | 108.7 |
| feedback | 49.0 |
| converter | 135.5 |

## Mismatch

Each element's share of the trimmed error at 70 C, in C at one sigma, from the spread bench's
sensitivities at the nominal draw (spread_shares at tt, extracted core, spread_shares at tt on commit 010699f). The pair's and
the mirrors' threshold offsets dominate; the mirrors together stand above the budget's 0.1 C of
sigma, which is why mismatch_trimmed_error stays pending.

| Element | C at one sigma |
|---|---|
| pair | 0.273 |
| m2x | 0.021 |
| ptat mirror | 0.876 |
| iptat copy | 0.166 |
| integrator pfet | 0.525 |
| integrator nfet | 0.526 |
| converter | 0.003 |
| amplifier | 0.038 |
| c2 c1 | 0.000 |
| mirrors | 1.161 |
| total | 1.193 |

## Curves

f_PTAT against temperature at the three corners: the model's sweep (doc/model_sweep.csv, `make
sweep`) with the transistor points of the conversion bench on it (extracted core, the clean-clone run of .ci/run on commit f4da259).

![f_PTAT against temperature](f_ptat.png)

Trimmed error against temperature, trimmed at 30 C and 1.8 V: the model's sweep with the
conversion bench's transistor points (extracted core, the clean-clone run of .ci/run on commit f4da259).

![trimmed error against temperature](trimmed_error.png)

Start-up from the supply ramp at tt: f_PTAT period by period (startup bench, extracted core,
the clean-clone run of .ci/run on commit f4da259).

![start-up](startup.png)

The drawn core (`make layout`, rendered by doc/plot_layout.py).

![jt_ptat layout](jt_ptat_layout.png)

doc/plot_datasheet.py draws the first three plots from the same run folder and the sweep's table.
