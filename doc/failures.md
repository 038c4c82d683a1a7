# Design failures

Each failure met while building jewel-therm, with its cause and the fix taken.

## jt_phases: non-overlap gap of 0.7 ns

The first cut took the gap from two plain inverters after each phase and gave 0.71 ns at tt, against the 3 ns of the phases_gap row. Starving those inverters with long devices whose gates sit on the rails made the gap shorter (0.45 ns, then 0.38 ns), because the long devices' channel charge dumps into the output at each edge. Long pull-ups in the two gates gave 4.3 ns but drew 154 nA at 1 MHz, because their gates are switched. The fix is one long pfet with its gate on VSSA placed between each gate's series pfets and its output, so that only the output's rise is slowed and no gate load is added: 4.9 ns at tt, 8.5 ns at ss_cold and 3.2 ns at ff_hot (phases bench, schematic). It costs 129 nA at 1 MHz and tt, 233 nW against the 200 nW budgeted for the reference phases.
