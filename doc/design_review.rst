Design review
=============

This table holds the forty-four cases that design reviews found, with the fix taken in this
project and the test or run that covers each. Cases 1 to 11 were found before any circuit existed,
by reviewers who had only the requirements and the plan. Cases 12 to 14 were found on a second
reading of the budgets after the first blocks landed, and cases 15 to 19 on one further review of
the revised budgets. Cases 20 to 27 were found once the loop locked at tt, from the netlists and
from runs of the whole-loop benches at ss_cold and ff_hot, and cases 28 to 32 on a reading of the
landed netlists against the budgets. Cases 33 to 36 were found once every whole-loop bench ran
at the three corners, cases 37 to 41 on a reading of the landed files against the next work
item's plan, cases 42 and 43 from whole-loop runs with mismatch on every block, and case 44 from the ripple bench read over every window. No requirement was eased for any case.

A row named plainly is run by the sign-off and gates it. A row marked pending is run and printed
where its bench is in the configuration, but its key stands in the sign-off's pending list with
the reason, so a miss does not fail the sign-off. Every whole-loop bench (conversion,
conversion_supply, supply, ripple, power, loop_step and startup) runs at tt, ss_cold and ff_hot.
The spread bench runs 30 samples at tt. A part that is not built yet is
named by its key in the pending list. Figures are from the schematic, with estimated wire loads,
at the corner named, from runs before the core was drawn; the fixes of cases 20 to 41 name the
run of `signoff sim` that gave them. Every bench that holds jt_ptat now simulates its extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 1
     - A long nfet_01v8 in weak inversion without a cascode loses 2 to 4 % of its current to
       drain-induced barrier lowering between 1.62 and 1.98 V. V_R then moves by 1.3 to 2.4 %,
       four to seven times what the supply row allows.
     - blocker
     - Every device that sets a ratio is cascoded: the pair and its pfet mirror in jt_ptat, the
       I_PTAT and IBIAS copies, every unit of the integrator and the converter's output mirror.
       The pair's two cascodes share one gate, so both drains sit at the same voltage.
     - ptat_supply_low and ptat_supply_high (ptat_vr); integrator_k_low and integrator_k_high
       (integrator); supply_shift (supply)
   * - 2
     - The kit's slope and body-effect terms do not cancel in a common-substrate pair, so V_R is
       1.10 to 1.17 times U_T ln 5. A fixed k of 4/3 then puts f_PTAT at 0.41 to 0.44 MHz, above
       the typical row, and KT2 tilts it by -0.47 % at 70 C.
     - major
     - The common-substrate nfet_01v8 pair was kept after ptat_vr, because a pfet pair in
       separate wells gave V_R = 2.25 U_T ln 5 and a steeper slope. ptat_vr gives
       V_R = 1.188 U_T ln 5 (49.9 mV) at 30 C at tt. k was first set to 9/8 from that V_R, and
       is now 8/7, set from the closed loop at tt, in which 9/8 locked at 0.353 MHz at 30 C.
     - ptat_vr; f_ptat_typical and trimmed_error (conversion)
   * - 3
     - An inversion coefficient as high as 0.1 at 70 C bends V_R/T, because V_R/U_T grows with
       the inversion coefficient, which itself grows with temperature. On ss with high
       capacitance the reading is 1.2 to 2.3 C off at 70 C against 0.5 C budgeted.
     - major
     - Pair units of W 20 L 9.5 keep one unit near an inversion coefficient of 0.01 at 20 nA.
       The plain pair still left V_R/T about 0.4 % low at 70 C at every unit size tried, so a
       short device (W 3.9 L 2) beside the 5x units lifts V_R/T with temperature. A bow of about
       0.16 % remains, which the process corners tilt (row 19).
     - ptat_flat_0 (pending) and ptat_flat_70 (ptat_vr, row 19); trimmed_error at ss_cold, 0 C
       (conversion)
   * - 4
     - Each C1 packet dips the converter's hold capacitor by a fixed voltage (54.5 mV at
       10 C1), and the subthreshold follower recovers at a speed that depends on temperature.
       X at the end of the phase then drifts by 1.7 mV over 0 to 70 C, which the trim cannot
       remove.
     - major
     - The hold capacitor on X is 25.6 C1, and a packet dips X by 23 mV at tt. Short, wide pass
       units put the pass device's pole on X near 29 kHz, and the amplifier's integrator, near
       2.5 kHz, only returns X to VREF, so the output current follows the packet rate without a
       slow tail.
     - converter_drift (converter_charge at 0.34, 0.37 and 0.42 MHz and 0, 30 and 70 C);
       regulator_overshoot (regulator_step, which also prints the output current's settling
       and overshoot)
   * - 5
     - A restoring stage without hysteresis re-crosses its threshold under 100 mVpp of 12.5 MHz
       ripple while a ring node crawls at 2 mV/ns. The counter then counts runts that draw no
       C1 packet, and 0.2 % of extra edges is 0.5 C.
     - major
     - jt_vco's restoring stage has two drivers, each starved on one side by four reference
       units, so its two thresholds lie apart. CLKOUT is the one squared clock, and it drives
       both the feedback jt_phases and the FPTAT pin.
     - vco_hysteresis (vco_curve), 898, 636 and 1164 mV at tt, ss_cold and ff_hot against
       100 mV; ripple_runts and ripple_shift (ripple; ripple_shift pending at ff_hot)
   * - 6
     - A plain inverter on the ring's 0.5 us edges draws about 1.4 uW of crowbar current, more
       than the whole power limit. The budget also carried the integrator's 80 nA as 80 nW and
       left out the 200 nW of the reference phases.
     - major
     - The restoring drivers are starved on opposite sides, so the output pfet and nfet never
       conduct together, and a weak keeper holds CLKOUT between edges. The integrator's copies
       run near one eighth scale (I_PTAT/7 against I_OUT/8) rather than the plan's quarter. The
       budget is 770 nW in the architecture, Budgets.
     - core_power (power, which prints each block's current; met at tt, 0.882 uW). The
       power bench gives 124 nA for the FREF phase generator at tt, 223 nW against its budget
       line of 200 nW.
   * - 7
     - A reading that ignores the window misreads. A gain trimmed at a window of 4095 reads
       75.8 K at 1024, a gain trimmed at 1024 overflows 16 bits at 4095, and a loop stuck at
       1.63 MHz reads 25 C.
     - major
     - The window counter has a 13-bit saturating count and a saturating 16-bit reading, a gain
       word that carries its trim window in its top 12 bits, and flags for another window than
       the gain word's and for a code outside WINDOW/4 to WINDOW/2 (0.25 to 0.50 MHz).
     - counter_bench_failures (counter_bench), with both windows under one gain word, a gain
       word trimmed at 1024 read at 4095, and FPTAT at 0.20, 0.25, 0.50 and 1.63 MHz
   * - 8
     - A range check on the code alone catches neither fault that the specification names. The
       code is ratiometric in f_ref, so a doubled f_ref still passes, and an inverted count edge
       moves the code by one.
     - major
     - The trim procedure takes the f_ref that the counter ran on and refuses a code whose
       implied f_PTAT lies outside the band allowed at the trim temperature, which catches the
       doubled f_ref and the gate on both FREF edges. The inverted edge moves the code by one,
       which the exact edge-level cases (FPTAT at 25 % duty, high when the gate opens, the gate
       closing inside a high phase) catch, in the edge model and in the RTL alike.
     - the trim's pytest cases, which apply the inverted-edge and the half-gate faults to a copy
       of the edge model; counter_bench_failures, whose planted logic fault clocks the RTL's
       counter on the falling FPTAT edge
   * - 9
     - A model reading counted once at the trim point and once at 70 C carries up to 0.42 C of
       quantisation, most of the 0.5 C agreement row.
     - major
     - Agreement is judged on the model's own 50 us average of f_PTAT against the transistors',
       each trimmed at 30 C from its own average; the model's counted reading, through the
       counter's RTL and the trim procedure's gain word, is printed beside it and feeds the
       stretch row.
     - model_agreement (model), which prints the averaged and the counted readings;
       model_3sigma_error (model_mismatch, stretch)
   * - 10
     - Separate trim runs, 450 us start-up runs, model reruns and planted faults at every corner
       take about twice the 90 CPU minutes first planned, which can pass 120 minutes on 2 cores.
     - blocker
     - The conversion bench runs the trim at 30 C and 1.8 V and the point in one ngspice
       launch, as every whole-loop bench runs all of a point's loop runs in one launch. Each of
       these runs starts near lock from a probe of the ring's curve and of the open loop, and
       settles for 30 us before its 50 us average. The startup bench, which starts from the
       supply ramp, ends at 450 us. The spread bench must still be cut to fit 30 samples in the
       CI time.
     - the timed sign-off run, with each bench's CPU time at every corner in the README
   * - 11
     - With full-scale copies the integrating capacitor needs 17 to 19 pF of MIM, and lock
       within 200 us is missed on ss at 0 C (about 265 us).
     - minor
     - The integrator's copies run near one eighth scale, and C_int is 0.6 pF of MIM beside the
       converter's 0.53 pF feedforward unit (case 20). jt_vco has a start-up boost into VCTRL.
     - startup_time at ss_cold, 0 C (startup); loop_overshoot (loop_step)
   * - 12
     - A pair offset of 1.8 mV, one sigma of the 4 % spread row, hardly changes with
       temperature. After the trim the part reads 1.5 C low at 70 C, and no gating row ran
       mismatch away from 30 C.
     - major
     - Pair units of 190 um^2 (W 20 L 9.5) put the pair's offset sigma near 0.19 mV, and
       mismatch is budgeted at 3 sigma within the 2.0 C. The spread bench samples jt_ptat, the
       integrator's mirrors and jt_converter together, and runs 0, 30 and 70 C in one launch.
     - mismatch_trimmed_error over 30 samples (spread, not in the configuration; pending)
   * - 13
     - A 5 pF loop capacitor on quarter-scale copies gives a time constant near 30 us. A 30 us
       settle then leaves a third of the starting error, which pulls the 50 us average toward
       the ideal line.
     - major
     - C_int is 0.6 pF beside the feedforward unit (case 20), with the copy of I_OUT into C_int
       at I_OUT/8, and the loop's time constant is 16 to 26 us. The conversion, supply and
       ripple benches print the difference of their window's two halves in C. The loop starts
       from an open-loop probe's state (case 21) and settles for 100 us.
     - conversion_settled (pending at ss_cold, 70 C), supply_settled, supply_settled_high and
       ripple_settled
   * - 14
     - Accuracy at 1.62 and 1.98 V away from 30 C was neither budgeted nor simulated, and the
       budget did not add up once the supply ends and the counts were counted in.
     - major
     - The architecture, Budgets, adds the terms at 1.8 V, the supply ends, mismatch and counts
       to 1.90 C against 2.0 C. A project row runs the conversion at 0 and 70 C at both supply
       ends, trimmed at 30 C and 1.8 V, in one launch.
     - trimmed_error_supply (conversion_supply)
   * - 15
     - A mirror's threshold offset is not a pure gain error. With a PTAT bias, gm/I at 70 C is
       0.86 to 0.88 of its 30 C value, so about 13 % of each ratio error survives the trim, and
       mirrors of the pair's unit area would take the total to 2.27 C.
     - blocker
     - Mirror offsets are budgeted at 0.3 C (3 sigma) beside the pair. Every mirror and copy is
       built of equal units, each its own instance: 40 um^2 pfet units in jt_ptat's mirror and
       the integrator, 20 um^2 nfet units in the I_OUT mirror and 12 um^2 pfet units (L 1) in
       the converter's output mirror. Two mirrors stand between the C1 packet and C_int.
       Rotation of units is not built.
     - mismatch_trimmed_error (spread, not in the configuration; pending). The spread bench
       prints each sample's trimmed error but not yet each element's share.
   * - 16
     - The supply budget assumed that the trim removes the supply shift, but the trim is taken
       at 1.8 V, so a reading at 1.62 V carries the whole shift from 1.8 V. Where the shift lies
       below 1.8 V, trimmed_error_supply reads 2.38 C.
     - major
     - f_PTAT is to stay within 0.1 % of its 1.8 V value at either end and every temperature
       (0.35 C). Block rows hold V_R within 0.1 % and k within 0.05 % at each end, at the
       corner's temperature. The supply bench prints the shift from 1.8 V to each end beside the
       shift between the ends, but no row gates it yet, and the charge per packet has no supply
       row.
     - ptat_supply_low, ptat_supply_high, integrator_k_low and integrator_k_high;
       trimmed_error_supply (conversion_supply)
   * - 17
     - Under the 12.5 MHz ripple each FPTAT edge moves by up to 7 ns, so the halves of a locked
       50 us window differ by up to 0.34 C, and a 0.1 C halves row fails at random on the
       ripple run.
     - major
     - The ripple bench runs a quiet run and a ripple run from the same start in one launch.
       It takes halves_c, which ripple_settled reads, from the quiet run, and prints the ripple
       run's halves beside it as halves_ripple_c.
     - ripple_settled (ripple)
   * - 18
     - With C_int of 1.3 pF the loop gain a per period is 0.43 at 0 C (crossover near
       f_PTAT/15, 16 % overshoot), where the plan claimed less than 10 % by design.
     - minor
     - C_int is sized from K_vco near lock at 0 C (vco_curve, 5.2 MHz/V at tt and 7.0 MHz/V at
       ff_hot). With quarter-scale copies 1.2 pF gave a = 0.23 at tt and 0.31 at ff_hot, so
       C_int is 1.2 pF rather than the plan's 1.8 pF. The copies were then cut to near one
       eighth, because at a quarter the loop's crossover sat on the converter regulator's and
       the loop rang for more than 100 us. With the feedforward unit (case 20) C_int is now
       0.6 pF, and a stays between 0.09 and 0.19 at the three corners.
     - loop_overshoot at ss_cold (loop_step)
   * - 19
     - A flatness aim of 0.15 % for V_R/T allows 0.51 C at 70 C, more than its own line of the
       budget.
     - minor
     - The limits follow the budget line, relative to 30 C: 0.09 % at 70 C and 0.11 % at 0 C.
       With the junctions of case 30, jt_ptat meets both at tt (+0.046 % and +0.071 %) and
       ptat_flat_70 at every corner (+0.085 % at ff_hot), but reads +0.120 % at 0 C on
       ss_cold, which stands in the pending list.
     - ptat_flat_70 and ptat_flat_0 (ptat_vr; ptat_flat_0 pending)
   * - 20
     - A 40 mV step of VREF overshot by 48.8 % at tt, 45.2 % at ss_cold and 36.2 % at ff_hot,
       against 25 %. The per-period loop model left out the converter's pass pole and X
       integrator, which sit near the loop's crossover.
     - blocker
     - The bench took its final value 35 to 60 us after the step, while f_PTAT still rang.
       With the final value taken 95 to 120 us after the step, the old loop overshot by 159 %
       at tt. The cause is the charge that moves X. The output copy carries the pass device's
       whole current, so a step of X sends (C_X + C_miller) times the step into IOUT, about
       three times the charge by which VCTRL must move. A unit of an eighth of C_X and the Miller capacitor (0.53 pF) now feeds X's
       charge back into VCTRL, so the loop sees the packets alone, and the loop capacitor is
       0.6 pF. loop_step runs to 160 us. The loop's model is in the README.
     - loop_overshoot at every corner (loop_step)
   * - 21
     - The loop started about 3 % from lock, rang with a period near 40 us and was still
       0.1 % off when the window opened, so the halves reached -0.157 C at ff_hot, 70 C.
       The presets took V_R and the charge per period from tt constants.
     - major
     - With the feedforward unit the loop settles without ringing. Every node that the
       operating point can't place comes from the corner's own open loop: the core's nodes at
       the last instant, on the same phase of f_ref as the loop's start, and X and G averaged.
       The open loop has the top level's wire loads. The settle stays 100 us. A wander of
       about 0.03 % of f_PTAT over tens of microseconds remains at some points, which the README
       describes.
     - conversion_settled, supply_settled, supply_settled_high and ripple_settled at every
       corner
   * - 22
     - The trimmed error at 70 C was +0.98 C at tt, +0.89 C at ss_cold and +1.27 C at ff_hot,
       where the V_R/T bow explains about 0.3 C.
     - major
     - Traced to junction leakage in jt_ptat (case 30). With the junctions drawn as the
       common-centroid row shares them the error is +0.50 C at tt, +0.30 C at ss_cold and
       +0.62 C at ff_hot. The README holds the 70 C error table from block figures.
     - trimmed_error and trimmed_error_supply at ff_hot; leakage_r, leakage_vctrl and
       leakage_x (leakage)
   * - 23
     - The open loop's currents on VCTRL balanced at 0.374 MHz at tt and 30 C, while the
       closed loop locked at 0.358 MHz.
     - major
     - The open-loop probe left out the top level's wire loads, and the 6 fF on C1TOP is
       charged to X and emptied with every packet. With the wire loads the open loop balances
       0.03 % from the closed loop. The probe now reads them from the top level. The spread
       bench no longer runs an open loop: it takes C1 with the 6 fF from a ramp and FPTAT's
       duty from the sample's own ring, and its nominal draw lies within 0.003 % of the closed
       loop at 30 C.
     - the open-loop probe of every whole-loop bench; the spread bench's check in the README
   * - 24
     - Under the 12.5 MHz ripple at ff_hot one FPTAT period in the window had no PHI1F pulse.
     - major
     - No runt: every FPTAT edge had one PHI1F pulse. Under ripple a pulse can lead its edge by
       a few nanoseconds, and the count lost the window's first pulse. Each pulse is now given
       to its nearest FPTAT edge.
     - ripple_runts at every corner (ripple)
   * - 25
     - The integrator's copies and the converter's pass device and copy are single small
       units, near 1.5 C sigma at 70 C after the trim for the converter alone.
     - blocker
     - The converter's two pass units and two copy units exchange roles on every PHI2F, so IOUT
       averages both pairs over two periods: the copy ratio's sigma fell from 3.4 to 0.4 %
       (converter_charge at tt, six samples). The integrator's units are four times the first
       cut's area on the pfet side and twice on the nfet side, which took k's 70 C sigma from
       0.214 to 0.133 % (integrator at tt, 20 samples). Four times on the nfet side overshot
       loop_step by 31 %, because the diodes' capacitance on IOUT is a pole in the loop. The
       integrator's copies remain above their share of the budget.
     - untrimmed_spread and mismatch_trimmed_error on 30 samples (spread)
   * - 26
     - The whole-loop benches carried a tt-only guard, so every whole-loop row errored at
       ss_cold and ff_hot.
     - minor
     - Removed.
     - every whole-loop row at every corner
   * - 27
     - With the whole loop at tt alone the sign-off took 79 to 88 CPU minutes, and at three
       corners it would pass 180.
     - major
     - The trimmed_error_supply points share one launch (conversion_supply). The README gives
       each bench's CPU time at every corner and the sign-off's total.
     - the sign-off's CPU time in the README
   * - 28
     - jt_ptat's own pfet mirror (80 um^2 a side) and its I_PTAT copy add about 0.46 C sigma at
       70 C after the trim, against 0.3 C at 3 sigma for every mirror.
     - blocker
     - The spread bench's shares put the mirror at 0.91 C and the copy at 0.17 C of sigma at tt.
       An exchange of the mirror's two pairs on every PHI2R halved V_R/T's spread at 70 C, but
       doubled the loop's supply shift (+1.37 C at ff_hot against 1.0 C), so it was not kept.
       The mirror stays as drawn, and mismatch_trimmed_error stands in the pending list.
     - mismatch_trimmed_error (pending)
   * - 29
     - The spread bench set its temperature before reset, which restores the header's, and held
       VCTRL at 0.9 V against about 0.52 V in lock.
     - major
     - The spread bench sets each temperature after `reset` and holds VCTRL at the conversion's
       presets. It runs 0 and 70 C, named in its command line in the configuration.
     - untrimmed_spread and mismatch_trimmed_error (spread)
   * - 30
     - The ten source diffusions of the 5x units sit on r, and d2 carried about four times the
       drain junction of d1: about 54 pA at 70 C, +0.63 C on tt.
     - major
     - The pair is drawn as one block of ten 5x fingers with d2 at both ends, so r holds five
       shared source strips, and dummy fingers on d1 give it the same drain strips as d2. The
       I_PTAT copy's two units share their drain strip. At 70 C r leaks 0.018 % of C2 f_ref V_R
       at tt and 0.020 % at ff_hot, d1 and d2 differ by 0.18 pA, and VCTRL and X leak below
       0.005 % (leakage).
     - leakage_r, leakage_vctrl and leakage_x at every corner; trimmed_error at ff_hot
   * - 31
     - A zero in series with C_int leaves a slow pole near the zero, a faster X integrator
       leaves the pass pole, and a row with several points is launched once a point.
     - major
     - Neither was used. The feedforward unit removes the converter's modes from the loop
       without a zero. trimmed_error_supply has its own bench, conversion_supply, which runs
       the trim and its four points in one launch.
     - loop_overshoot; trimmed_error_supply (conversion_supply)
   * - 32
     - A counter read after a fixed delay can sample a count that is still moving, and a stalled
       ring leaves no acknowledgement.
     - major
     - The counting domain toggles an acknowledgement once its gate has closed, and the FREF
       domain reads the count only when that toggle arrives through its synchroniser. A
       FREF-domain time-out 32 cycles after the gate's close raises DONE with the reading flagged
       invalid.
     - counter_bench_failures (counter_bench), with FPTAT dead and then running again, and a
       read across the carry into bit 12
   * - 33
     - With the feedforward unit the ripple bench read -0.85 C at ff_hot against 0.5 C, and four
       single changes did not bring it back.
     - blocker
     - Each block's figure under the bench's ripple at ff_hot is in the README. No block shifts
       by more than 0.07 C. The ripple run started at the pulse's low level, 50 mV below the
       supply at which the presets were taken, so every preset gate that follows VDDA started
       short of drive and the core was still recovering in the window. The ripple run now
       starts at VDDA and joins the pulse after its first rise. No circuit was changed.
     - ripple_shift at every corner; the README's ripple table
   * - 34
     - After lock f_PTAT wanders by about 0.03 % at ss_cold and 70 C and beside 2/5 of f_ref at
       tt, and the halves miss.
     - major
     - Traced at tt, 65 C, where f_PTAT lies 0.15 % below 2/5 of f_ref: the node that moves
       first is jt_vco's own reference (ng and pg), and VCTRL follows one to two blocks of four
       periods later, while X, G and the IPTAT line stay still. The ring does not lock to
       f_ref there. What moves the reference is not found, and the path is not mended. A
       0.2 pF decoupling unit on pg did not help. doc/loop-findings.md holds the runs.
     - conversion_settled (pending)
   * - 35
     - A clean clone's sign-off took about 186 CPU minutes with no spread, model, extraction or
       flow, and a whole-loop point about 2.7 CPU minutes.
     - blocker
     - The runs without ripple take a DC supply with a 10 ns ceiling on the time step, every node
       inside jt_ptat is preset from the open loop, the loop starts at the ring curve's hold and
       settles for 70 us. A point costs 2.2 to 2.3 CPU minutes, above the 1.8 asked; the 160 us
       open loop, which X's return from the supply ramp sets, is the largest part left.
     - the README's CPU table from the clean-clone run
   * - 36
     - The 70 C table left +0.21 C at tt and +0.30 C at ff_hot untraced, and the loop's charge
       per packet depends on FPTAT's duty.
     - major
     - FPTAT's duty falls by 1.5 % from 30 to 70 C, which moves the packet's charge by 0.05 %,
       +0.18 C at 70 C (spread against conversion at tt). The spread bench runs the sample's own
       ring for its duty. The model, not built yet, takes the duty and the loop's charge per
       packet as parameters.
     - the spread bench's check in the README; model_agreement (pending)
   * - 37
     - A capacitor on G, or pass and copy units toward strong inversion, each spend the
       converter's one pass pole, on which the loop's damping rests.
     - major
     - G, X and VCTRL carry no decoupling. The pass and copy units keep their size and their
       weak inversion, so w_p is unchanged, and are matched by their exchange every FPTAT
       period. regulator_step reads 2.0 to 4.1 % at the three corners after the exchange.
     - regulator_overshoot and loop_overshoot at every corner; converter_drift
   * - 38
     - A point could not reach 1.5 CPU minutes with the levers first named, and every run
       without ripple carried a zero-amplitude pulse on its supply.
     - major
     - The DC supply runs at 0.69 times the pulsed code's CPU on the same load. On its own it
       needs a 10 ns ceiling, because at 100 ns f_PTAT scattered by 1 % from period to period.
       The conversion at tt moved by +0.02 C at 70 C and -0.05 C at 0 C, more than the 0.02 C
       asked at 0 C; the pulsed figures themselves move by about 0.1 C between time-step
       settings. The settle is set by the loop's own pole once every core node is preset.
     - the conversion at tt with each supply, in doc/loop-findings.md
   * - 39
     - No loop of the whole circuit fits 40 CPU s a sample for the spread.
     - major
     - The spread bench combines operating points of the blocks by the loop's equation, with
       r loaded by 1/(C2 f_ref), X regulated against a sink equal to the packet current, C2
       and C1 from ramps, the sample's own ring for FPTAT's duty, and both roles of the
       converter's exchanged pairs. Its nominal draw lies within 0.003 % of the closed loop at
       30 C and within 0.1 C at 0 and 70 C, and clocked samples agree within 0.05 C where the
       loop had settled. A sample costs about 22 CPU s.
     - untrimmed_spread and mismatch_trimmed_error on 30 samples; the check in the README
   * - 40
     - ptat_flat_0 missed at ss_cold and ptat_flat_70 had 0.005 % of margin at ff_hot, so the
       core could be drawn twice.
     - major
     - The compensation device's width tilts both corners the same way, so no width at L 2 met
       both lines. At L 4 the bow is smaller, and m2x of W 17 L 4 gives +0.098 % at 0 C on
       ss_cold and +0.079 % at 70 C on ff_hot (ptat_vr). V_R is now 1.256 U_T ln 5 and f_PTAT
       0.378 MHz at 30 C on tt.
     - ptat_flat_0, ptat_flat_70 and the leakage rows at every corner
   * - 41
     - The one ripple miss sat beside 2/5 of f_ref at ff_hot.
     - major
     - The ripple pair at ff_hot from 3 % below to 3 % above the ratio read -0.21 to -0.94 C
       without following the distance to it, so the shift was not a pull between the domains
       and no f_ref content was cut. Its cause was the ripple run's start (case 33).
     - the sweep in doc/loop-findings.md; ripple_shift at every corner
   * - 42
     - 3 of 22 mismatched parts never locked: the ring rested at a stable balanced state.
     - blocker
     - The first ring stage takes CLKOUT, so the restoring stage's hysteresis closes the loop.
     - vco_start_top and vco_start_mid, 32 samples at 0 and 70 C
   * - 43
     - At ff and 70 C the exchange toggle's dynamic nodes leaked to mid-supply, half opening every exchange switch.
     - blocker
     - MS and SL each have a weak keeper of L 4.
     - toggle_held at every corner, 0 to 70 C
   * - 44
     - Supply ripple moved jt_vco's reference and, through the restoring stage, the period, which wandered too slowly for the loop.
     - major
     - jt_vco and jt_ptat each run behind 0.2 Mohm and 4 pF.
     - ripple_shift_windows (ripple, every 50 us window)

Second review of the plan
-------------------------

A second reading of the plan raised three cases, which are rows 12, 13 and 14 in substance.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - How the project holds it
   * - A threshold offset that survives the one-point trim
     - Row 12, with the mirrors in row 15. The row mismatch_trimmed_error holds the trimmed
       error of 30 samples at 0 and 70 C within 2.0 C. It is pending, because the spread bench
       is held out of the configuration until 30 samples of the closed loop fit the CI time.
   * - A loop capacitor that leaves part of the starting guess in the average
     - Row 13. The rows conversion_settled, supply_settled, supply_settled_high and
       ripple_settled hold the two halves of each window within 0.1 C. Their benches run at
       every corner after a settle of 100 us. All hold except conversion_settled at ss_cold and
       70 C, where a wander of f_PTAT puts the halves 0.217 C apart.
   * - Accuracy at 1.62 and 1.98 V away from 30 C
     - Row 14. The row trimmed_error_supply holds the error at 0 and 70 C at both supply ends
       within 2.0 C. conversion_supply runs it at every corner, within +0.86 C. The block rows
       on V_R and k at the supply ends gate as well.
