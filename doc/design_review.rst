Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and
the plan. A second reading of the plan added cases 12 to 14. Each row gives the failing case, its
severity, the fix taken and the test or run that covers it. A row whose part is not built yet
names that part, which stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An uncascoded long nfet_01v8 in weak inversion loses 2 to 4 % of current from 1.62 to
       1.98 V to drain-induced barrier lowering, which moves V_R by 1.3 to 2.4 %, four to seven
       times the supply row.
     - blocker
     - The pair, its mirror and every copy that sets a ratio are cascoded, and the pair's drains
       sit at equal voltages.
     - supply_shift; the ptat_vr bench of V_R at 1.62 and 1.98 V
   * - 2
     - The kit's slope and body-effect terms do not cancel, so V_R is 1.10 to 1.17 times
       U_T ln 5 and a fixed k of 4/3 puts f_PTAT above the typical row.
     - major
     - The pair's structure and inversion are chosen from the ptat_vr bench at 0, 30 and 70 C on
       every corner, and k is then set from the measured V_R.
     - ptat_vr; f_ptat_typical; trimmed_error
   * - 3
     - An inversion coefficient of 0.1 at 70 C bends V_R/T by 1.2 to 2.3 C on the slow corner.
     - major
     - The pair starts at an inversion coefficient of 0.01 or less at 70 C on the slow corner,
       judged by the flatness of V_R/T.
     - trimmed_error at ss_cold and 70 C; ptat_vr
   * - 4
     - The dip on the converter's hold capacitor is fixed in millivolts and recovers at a
       temperature-dependent speed, so the charge per packet drifts by an amount the trim
       cannot remove.
     - major
     - The hold capacitor on X is at least 25 C1, and the regulator's step response is checked.
     - converter_charge at 0.34, 0.37 and 0.42 MHz and 0, 30 and 70 C; regulator_overshoot
   * - 5
     - A restoring stage without hysteresis re-crosses its threshold under 12.5 MHz ripple, and
       the counter counts runts that draw no C1 packet.
     - major
     - A Schmitt restoring stage with 100 mV of hysteresis or more, whose one squared clock
       feeds both jt_phases and FPTAT.
     - ripple_shift; ripple_runts, which counts FPTAT periods against PHI1F pulses
   * - 6
     - A plain restoring inverter on 0.5 us ring edges draws about 1.4 uW of crowbar current.
     - major
     - A current-limited restoring stage, quarter-scale integrator copies and a rewritten
       power budget.
     - core_power, with each block's current printed
   * - 7
     - A reading that ignores the window misreads at another window, wraps, or takes a loop
       stuck at 1.63 MHz for 25 C.
     - major
     - A saturating 13-bit count and product, a gain word that carries its window, and a
       reading flagged invalid off its window or outside the lock range.
     - counter bench at windows 1024 and 4095 and with FPTAT at 1.63 MHz (not built yet)
   * - 8
     - A range check on the code alone catches neither a doubled f_ref nor an inverted count
       edge.
     - major
     - The trim procedure takes the f_ref the counter ran on and checks the implied f_PTAT,
       with exact edge-level test cases.
     - pytest of the trim procedure and counter (not built yet)
   * - 9
     - A model reading counted once at the trim point and once at 70 C carries up to 0.42 C of
       quantisation.
     - major
     - Agreement is judged on the model's own 50 us average of f_PTAT.
     - model_agreement (not built yet)
   * - 10
     - The sign-off run could take twice the CPU time first planned and pass 120 minutes on
       2 cores.
     - blocker
     - The trim and the point share one ngspice launch, runs start near lock, start-up runs
       end at 450 us and circuit faults sit on rows run at the typical corner.
     - the timed sign-off run, with each bench's CPU time in the README
   * - 11
     - With full-scale copies the integrating capacitor would be 17 to 19 pF, and lock within
       200 us was missed at ss and 0 C.
     - minor
     - Quarter-scale copies, a lock budget of 300 us and an optional start-up boost.
     - loop_overshoot; startup_time at ss_cold and 0 C
