# jewel-therm datasheet

doc/datasheet.py writes this file from doc/datasheet.in.md and the figures of {{run}}; edit the
template, not this file.

jewel-therm is a temperature-sensor macro for SKY130. A frequency-locked loop runs at f_PTAT,
proportional to absolute temperature and near 0.37 MHz at 30 C, against a 1 MHz reference clock. A
window counter counts f_PTAT over a pin-set number of reference cycles, and a gain word written
once at 30 C in production scales the count to kelvin. The analog core draws {{core_uw}} uW at tt, 27 C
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

Every row of the specification at each corner, from {{run}}. Min, typical (the median) and max
are taken over the row's points at that corner (temperatures, supply ends, samples). The view
says which netlist made the figure: the extracted core (jt_ptat from its layout, the other blocks
schematic), the schematic, the model, the counter's RTL or its routed layout. Rows that are not
met stand in signoff/pending with their reasons.

{{rows}}

## Trimmed error at 70 C

The trimmed error at 70 C, trimmed at 30 C and 1.8 V, at each corner and supply end: the
transistors from the conversion and conversion_supply benches (extracted core, {{run}}) and the
model's sweep at 1.8 V (doc/model_sweep.csv). The terms behind it, block by block, are in the
README, section Trimmed error at 70 C.

{{error70}}

## Power

The analog core draws {{core_uw}} uW at tt, 27 C and 1.8 V in lock (power bench, extracted core,
{{run}}). Block currents from the same run:

{{power}}

## Mismatch

Each element's share of the trimmed error at 70 C, in C at one sigma, from the spread bench's
sensitivities at the nominal draw (spread_shares at tt, extracted core, {{shares_run}}). The pair's and
the mirrors' threshold offsets dominate; the mirrors together stand above the budget's 0.1 C of
sigma, which is why mismatch_trimmed_error stays pending.

{{shares}}

## Curves

f_PTAT against temperature at the three corners: the model's sweep (doc/model_sweep.csv, `make
sweep`) with the transistor points of the conversion bench on it (extracted core, {{run}}).

![f_PTAT against temperature](f_ptat.png)

Trimmed error against temperature, trimmed at 30 C and 1.8 V: the model's sweep with the
conversion bench's transistor points (extracted core, {{run}}).

![trimmed error against temperature](trimmed_error.png)

Start-up from the supply ramp at tt: f_PTAT period by period (startup bench, extracted core,
{{run}}).

![start-up](startup.png)

The drawn core (`make layout`, rendered by doc/plot_layout.py).

![jt_ptat layout](jt_ptat_layout.png)

doc/plot_datasheet.py draws the first three plots from the same run folder and the sweep's table.
