Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan added cases C1 and C2. The table keeps each case, its severity, the fix taken, and the run or test that covers it today. "Not covered yet" means exactly that: no run in the project shows the fix at work so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up spread fails by construction. With the resistor and MIM high at the slow corners, Rn at a moderate gm falls to about 0.8 of typical, the growth time rises by a quarter, and slow over typical comes out near 1.35 against 1.25.
     - serious
     - The amplifier runs at a boosted bias during start-up (boost pin, 11 to 13 mS), near the Rn ceiling where Rn moves 5 to 7% between corners. The steady bias serves power and the 400 ohm row. The ring delay is set by a poly resistor.
     - Boost fingers built in xo_bias. amp_rn prints Rn at both bias levels (rn_ohm, rn_boost_ohm) at every corner. The spread goals need the start-up model, which is not built yet (pending).
   * - R2
     - An inverter ring spreads 2.28 between slow_cold and fast_cold, so with a 3.3 bank the slow_cold top code lands near 24 MHz and chirp_top misses.
     - serious
     - Stage delay set by res_high_po into the bank node. Budgets: spread at most 2.0, bank ratio at least 3.45, step at 24 MHz at most 3%.
     - chirp_top and chirp_bottom at all five corners and their mismatch rows in CI. The ring's spread is printed as the goal ring_spread (2.06, above the 2.0 budget). The crossing runs are not done yet (pending).
   * - R3
     - The planned Rn held only for ideal devices. The pair's gate-drain capacitance sits beside C0 and its output conductance loads XOUT.
     - serious
     - Rn budgets recomputed with 0.3 pF beside C0 and 0.3 mS of output conductance: 600 ohm typical and 480 ohm worst at steady bias.
     - negative_resistance (amp_rn) on the schematic with junction areas and wire estimates, five corners.
   * - R4
     - Supplies ramp with en already high and the state machine wakes in a random state. A state with done high stops its own clock, and drive_en with done holds XOUT at a rail.
     - serious
     - rst_n joins en in the asynchronous reset. drive_en and done are decoded from one state register.
     - logic_reset (tb_reset, every register unknown at power-up with en high and rst_n low). The system bench ramps the supplies with en high and releases rst_n. chirp_fsm has one 2-bit state register, kept through synthesis.
   * - R5
     - CPU time. The model bench was at least 14 minutes a corner and a 2-core CI could pass 120 minutes.
     - serious
     - Short benches, the whole circuit at N = 4, fixed maximum steps, faults aimed at short benches.
     - The first whole-circuit run took 23 CPU minutes at typical, far above the planned 4 (design notes). CI took 2107 s of wall time on 8 cores, written in the README.
   * - R6
     - During the chirp the feedback resistor pulls XIN to the mean of XOUT, so after release gm is near zero for 1 to 2 us.
     - moderate
     - The feedback resistor is opened while the driver runs (hold = drive_en).
     - The system bench prints crystal_5us_ua beside crystal_ua. The current grew at every corner, but by only 1.2% at slow_hot against 11.5% at typical, less than Rn at boost predicts (design notes, still open).
   * - R7
     - The injection formula overstated the drive (XIN floats, V1 falls with vddc, the driver's resistance adds to Rm).
     - moderate
     - Factor 0.85, V1 in proportion to vddc and the driver's loss in the model. Step at 24 MHz at most 3%, driver at most 50 ohm.
     - function_typical and function on transistors. model_agreement needs the model, which is not built yet.
   * - R8
     - Settings above N = 32 leave the resonance between codes.
     - moderate
     - cycles maps to N = 2 (cycles + 1), 2 to 16.
     - chirp_fsm and tb_chirp_fsm (every setting). The model's sweep of every setting is not built yet.
   * - R9
     - The 16 MHz option cannot reach 13 MHz with a fixed range capacitor.
     - moderate
     - Divide-by-three with 50% duty for that option.
     - Not covered yet. The option is not built.
   * - R10
     - en pulsed low while the crystal rings reruns the chirp at a random phase.
     - moderate
     - None now. en is a registered, glitch-free output of the power manager. Warm restart is a later mode.
     - tb_chirp_fsm drops en in the middle of a chirp and checks that every output returns to off and the next chirp starts from code 0.
   * - R11
     - The Rn budgets contradicted the spread row (550 ohm worst against 900 typical).
     - moderate
     - At boost, Rn minus Rm at the worst corner is at least 0.9 of typical.
     - As R1. rn_boost_ohm is printed at every corner.
   * - R12
     - The frequency bench at 1 ppm of integration error needed 363k points a condition.
     - moderate
     - A fixed maximum step, the same at every point, so the integration's own error cancels in the span.
     - frequency bench.
   * - C1
     - Start-up depends on when boost falls. A host that drops boost at the typical start-up time leaves the slow corner near 80% of its amplitude, and the rest of the growth at steady bias takes far longer than the start-up rows allow.
     - serious
     - One boost time: the slowest corner's time to 90% plus the host timer's tolerance. The model drops boost at that time at every corner and requires the amplitude to stay above 90%.
     - Not covered yet. The model is not built. The rule is in its pending row.
   * - C2
     - A wake about 1.3 ms after the last one finds about 37 uA still in the crystal, and the chirp can add its current in antiphase.
     - moderate
     - While en is low a switch of about 800 ohm damps the crystal across XIN and XOUT.
     - Damping path built in xo_amp (poly resistor behind a switch). The project's row restart_off_time (ringdown bench, at most 400 us to fall from 1.3 mA to 2 uA) gives 318 to 351 us over the five corners.
