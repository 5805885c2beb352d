Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan added cases C1 and C2, and the first cut's own figures gave a second round, F1 to F3 and R13 to R25. A third round came after the model, the drawn core and the flow: F4 from a clean CI run's figures, R26 to R28 from a reading of the netlists and benches, and R29 to R36 from a reviewer who worked the revised plan with an ideal regulator on CI's figures. A fourth round read the regulator as built, with a clean CI run's waveforms (R37 to R46 and F5), and a fifth read the revised plan for the regulator and the clock output before any of it was built (P1 to P10). The table keeps each case, its severity, the fix taken, and the run or test that covers it today. "Not covered yet" means exactly that: no run in the project shows the fix at work so far.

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
     - Boost fingers built in xo_bias. amp_rn prints Rn at both bias levels (rn_ohm, rn_boost_ohm) at every corner. The goals startup_spread_high and startup_spread_low over the startup bench's five corners, which prints the chirp length, injected current, growth and compression at each. Both goals are met with the regulator and 82 boost fingers (1.000 at fast_cold and 1.202 at fast_hot, CI run of commit a0d18b2). Before the regulator the high one was missed at fast_hot (1.28), where the compression near the amplifier's swing limit set the start-up (design notes, Start-up spread at the fast corners, and F4).
   * - R2
     - An inverter ring spreads 2.28 between slow_cold and fast_cold, so with a 3.3 bank the slow_cold top code lands near 24 MHz and chirp_top misses.
     - serious
     - Stage delay set by res_high_po into the bank node. Budgets: spread at most 2.0, bank ratio at least 3.45, step at 24 MHz at most 3%.
     - chirp_top and chirp_bottom at all five corners and their mismatch rows in CI. The ring's spread is printed as the goal ring_spread (2.06, above the 2.0 budget). The crossings of the ranges are run outside CI by make crossings, and both rows hold at every one of them (Crossing runs, Figures), with the top code lowest at fast_hot_high_rc (34.91 MHz) and the bottom code highest at fast_hot_low_vdd (17.06 MHz).
   * - R3
     - The planned Rn held only for ideal devices. The pair's gate-drain capacitance sits beside C0 and its output conductance loads XOUT.
     - serious
     - Rn budgets recomputed with 0.3 pF beside C0 and 0.3 mS of output conductance: 600 ohm typical and 480 ohm worst at steady bias.
     - negative_resistance (amp_rn) on the schematic with junction areas and wire estimates, five corners.
   * - R4
     - Supplies ramp with en already high and the state machine wakes in a random state. A state with done high stops its own clock, and drive_en with done holds XOUT at a rail.
     - serious
     - rst_n joins en in the asynchronous reset. drive_en and done are decoded from one state register.
     - logic_reset (tb_reset, every register unknown at power-up with en high and rst_n low). The startup bench's whole-circuit run ramps the supplies with en high and releases rst_n. chirp_fsm has one 2-bit state register, kept through synthesis.
   * - R5
     - CPU time. The model bench was at least 14 minutes a corner and a 2-core CI could pass 120 minutes.
     - serious
     - Short benches, the whole circuit at N = 4, fixed maximum steps, faults aimed at short benches.
     - The first whole-circuit run took 23 CPU minutes at typical, far above the planned 4 (design notes). The CI run of commit 2d20fa4 took 1734 s of wall time and 173.5 CPU minutes on 8 cores, over the budget of 170, written in the README and listed in signoff/pending as ci_cpu_budget.
   * - R6
     - During the chirp the feedback resistor pulls XIN to the mean of XOUT, so after release gm is near zero for 1 to 2 us.
     - moderate
     - The feedback resistor is opened while the driver runs (hold = drive_en).
     - The whole-circuit run (then the system bench, now the startup bench) prints crystal_5us_ua beside crystal_ua. The current grew at every corner, but by only 1.2% at slow_hot against 11.5% at typical, less than Rn at boost predicts (design notes, still open).
   * - R7
     - The injection formula overstated the drive (XIN floats, V1 falls with vddc, the driver's resistance adds to Rm).
     - moderate
     - Factor 0.85, V1 in proportion to vddc and the driver's loss in the model. Step at 24 MHz at most 3%, driver at most 50 ohm.
     - function_typical and function on transistors. The model takes k, V1 and the driver's loss from a block run of the driver into its real load at each corner (k 0.78 to 0.86, Rd 20 to 27 ohm), and model_agreement compares its crystal current at the end of the N = 4 chirp with the whole circuit's at every corner.
   * - R8
     - Settings above N = 32 leave the resonance between codes.
     - moderate
     - cycles maps to N = 2 (cycles + 1), 2 to 16.
     - chirp_fsm and tb_chirp_fsm (every setting). make cycles sweeps every setting through the model at typical (doc/cycles.md): the shortest start-up is at N = 4, and above N = 8 the chirp lengthens faster than the injected current grows.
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
     - The startup bench's model releases boost at 160 us at every corner (BOOST_TIME, amp_loop's release, 42% over the slowest corner's time to 90% with boost held, 112.4 us at fast_hot) and takes the start-up as the time after which the amplitude stays above 90% (design notes, Amplitude regulator, Boost time, restart and cycles setting with the regulator). amp_loop releases boost at the same time on transistors at every corner.
   * - C2
     - A wake about 1.3 ms after the last one finds about 37 uA still in the crystal, and the chirp can add its current in antiphase.
     - moderate
     - While en is low a switch of about 800 ohm damps the crystal across XIN and XOUT.
     - Damping path built in xo_amp (poly resistor behind a switch). The project's row restart_off_time (ringdown bench, at most 400 us to fall to 2 uA from 0.525 mA, the most that the steady_amplitude_high row allows) gives 274 us at typical (CI run of commit a0d18b2, R28).
   * - F1
     - After the driver released, the motional current grew 1.2% in 5 us at slow_hot and 11.5% at typical, against 17% and 20% from Rn at boost. XIN kept an unsettled level through the chirp because the feedback resistor opened before XIN reached the pair's trip point.
     - serious
     - A full-size replica of the pair (input tied to output, on only while hold is high) holds XIN at the trip point through a transmission gate and a res_high_po_0p35 of l = 25 (22 to 30 kohm over the corners).
     - The startup bench prints growth_5us_pct, read from the fall of drive_en, and the project's row handover_growth holds it at 12% or more at every corner (lowest 14.2% at fast_hot, CI run of commit 811851c). The replica bench and the row handover_gm hold the pair's gm at hand-over at 90% of its own or more over 12 samples at slow_hot and fast_cold (lowest 97.1%).
   * - F2
     - First-order start-up from the first cut: slow_hot at 1.31 of typical (12.2 against 21.6 uA injected, a 19.1 against 13.1 us chirp).
     - serious
     - Hand-over repaired (F1), the pair cut off from the driver (R20), the ring retuned so that the slow corners end their sweep sooner (ratio 3.1 and last code 9.4 MHz at slow_hot), and every term printed per corner.
     - The first-order table per corner in the design notes, from the system runs named there. The crystal current at the chirp's end is 18.6 to 34.2 uA over the corners, 0.83 and 0.87 of typical at slow_cold and slow_hot (CI run of commit 811851c). The estimate gives 1.18 and 1.21 of typical there, above the 1.15 target, and signoff/pending lists it. The model has replaced the estimate (design notes, Start-up far longer than the first-order estimate): with the regulator its start-up is 93.5 to 112.4 us, and the spread is 1.000 to 1.202 of typical (CI run of commit a0d18b2).
   * - F3
     - The whole-circuit run took 23 CPU minutes at typical, its time points set by ngspice forcing trtol to 1 for XSPICE decks.
     - serious
     - `set xtrtol=3` with a 100 ps maximum step, checked against a run at half the step. One ngspice thread for every simulation, and the drawn cells' parallel fingers merged into one instance each.
     - The design notes record the step runs. At xtrtol = 3 and 100 ps the crystal current is within 0.4% and growth_5us_pct within 0.8% of the 50 ps run, and the run takes 8.3 CPU minutes at typical and 9.3 and 9.6 at slow_hot and slow_cold, against 12 and 18. The README gives CI's wall and CPU time.
   * - R13
     - A replica tied to XIN at low impedance adds about 200 ohm in series with the crystal's arm while the driver holds XOUT.
     - serious
     - The replica reaches XIN through 22 to 30 kohm (about 10 ohm of added loss).
     - function at every corner in CI, and the injected current in the first-order table.
   * - R14
     - The boost cannot sit at the Rn peak at every corner. The peak follows the MIM and the constant-gm bias follows 1/R.
     - serious
     - The boost stays where the fast corners sit at their own peak.
     - amp_rn prints Rn at boost and with the boost current 20% lower and higher (rn_boost_lo_ohm, rn_boost_hi_ohm) at every corner. fast_cold reads 868.5, 868.8 and 854.8 ohm (at the peak), slow_hot 690.9, 756.0 and 800.4 ohm (still rising). Rn - Rm at boost, worst over typical, is 0.876 (slow_hot).
   * - R15
     - 8 CPU minutes for the whole-circuit run was below ngspice's floor, and the CI table's 150 minutes would be about 230.
     - serious
     - Fewer time points (F3) and a CI budget of about 190 CPU minutes.
     - As F3. The README gives CI's wall and CPU time.
   * - R16
     - Per-unit routes in an interleaved bank would add bottom-plate capacitance on every open bit and take slow_hot's top under 28 MHz.
     - serious
     - Each bit is one group with a merged bottom plate and its switch beside it, in one array per node with a ring of dummies. The plate estimate (0.44 fF a unit) went into the schematic before drawing, and was removed once the bank was drawn and LVS-clean.
     - chirp_top and chirp_top_mismatch on the extracted core: 29.13 MHz at slow_hot, 29.06 MHz at worst over 12 samples.
   * - R17
     - With boost dropped at one fixed time in every run, the run without injection loses boost early and the speedup reads high.
     - serious
     - The run without injection keeps boost on until its own 90%.
     - The model's run without injection keeps boost until its own 90% (noinj_us 348.7 to 426.8 us). speedup reads 3.38 to 4.17 over the corners, so speedup_stretch is met (CI run of commit a0d18b2).
   * - R18
     - Ring units and bank units drawn as one array would cross two cells, each checked by LVS on its own.
     - moderate
     - Each cell draws its own capacitors. The ring's fixed capacitor is one plate a node, drawn in ring_osc.
     - LVS of ring_osc and cap_bank, each in its own configuration (signoff/ring_osc.toml, signoff/cap_bank.toml).
   * - R19
     - Extraction of the bank and the planted faults' reruns cost more CPU than planned.
     - moderate
     - Drawn-core and fault lines of the CPU table raised.
     - CI's CPU time in the README.
   * - R20
     - While the driver runs, the pair's PMOS conducts between XOUT and amp_src's 80 pF, and the driver moves three to five times C2's charge on every edge. The chirp bench did not load XOUT with the amplifier.
     - serious
     - The pair's PMOS source and well move to their own node, with an 800 um switch from amp_src that opens while hold is high. The NMOS also needed a foot switch (design notes). The chirp bench loads XOUT and XIN with xo_bias and xo_amp as the whole circuit does.
     - The chirp and startup benches print vddc_chirp_ua: 826 uA at typical in the chirp bench, against 3231 uA with the first amplifier.
   * - R21
     - Tie hold to done instead of drive_en and the amplifier never takes over, while every row still passed.
     - serious
     - The growth after release gets a row.
     - handover_growth in the startup bench at every corner.
   * - R22
     - The chirp's third harmonic ends inside the crystal's band at the slow corners (last code near 8.5 MHz at slow_hot).
     - serious
     - Ring spread at code 63 lowered to 2.07 (one MIM plate a node) and the ring retuned, so slow_hot's last code is 9.40 MHz and fast_cold's 19.51 MHz.
     - The project's row third_harmonic_clear (chirp.bottom_mhz at least 9.17 MHz, 12 samples at slow_cold and slow_hot, extracted): 9.34 MHz at worst. chirp_bottom_mismatch: 19.61 MHz at worst. The model drives the crystal with the square wave's third harmonic beside the fundamental (tests/test_startup.py checks its drive at a third of the frequency).
   * - R23
     - With en high and rst_n low the ring ran at code 0 through the whole reset.
     - moderate
     - ring_en is en and rst_n and not done.
     - tb_chirp_fsm and tb_reset (reset.ring_en_in_reset, held at 0 by the project's row reset_ring_off), and test_reset_keeps_ring_off in tests/test_logic.py.
   * - R24
     - The chirp bench sees codes 0 and 63 only, so a dead inner bit passes, and the step at 24 MHz is never measured.
     - moderate
     - bench/step.sp steps each bit alone and the four codes around the 24 MHz crossing.
     - The project's rows chirp_step (at most 3%) and chirp_step_positive (at least 0.1%) at every corner. chirp_step misses at slow_hot and slow_cold with 3.16% and 3.14% after three attempts and is listed in signoff/pending.
   * - R25
     - Three pfet_01v8 at l = 0.15 on pb leak enough at fast_hot to trim the mirror.
     - moderate
     - The three switches are pfet_01v8_hvt.
     - amp_rn at fast_hot (Rn at boost 733.3 ohm with 82 boost fingers, CI run of commit a0d18b2).
   * - F4
     - The steady amplitude sat at the swing limit (1.05 to 1.35 mA), where the large-signal Rn has collapsed, so the last stretch to 90% took 80 to 185 us of a 226 to 303 us start-up. fast_hot's start-up was 1.28 of typical against the 1.25 goal and its speedup 2.0005.
     - serious
     - The amplitude regulator xo_alc holds the amplitude near 0.43 mA at typical, and the boost went from 41 to 82 fingers for the slow corners (about 515 uA at typical).
     - The model bench in the CI run of commit a0d18b2: start-up 93.5 to 112.4 us, spread 1.000 to 1.202 (goals 0.75 and 1.25), speedup 3.38 to 4.17, compression_us 3.0 to 19.9 us (budget 25). The architecture's budgets of 110 us and 1.20 are missed at fast_hot by 2.2% and 0.2% (design notes, Amplitude regulator).
   * - R26
     - bias_start passed a reference that never starts: its final current is leakage, nothing is outside 10% of it, and start_us read near zero.
     - moderate
     - The bench gives no start_us, and fails, when the final current is under 5 uA.
     - tests/test_bias_start.py runs the bench at typical on xo_bias as designed (start_us 0.25 us) and with its start-up device removed, which must give no figure and fail.
   * - R27
     - The driver's output resistance was judged at typical, slow_hot and fast_cold only, but its weakest case is ff at 1.62 V and 125 C (49.36 ohm against 50).
     - moderate
     - The drawn driver's configuration adds slow_cold, fast_hot and fast_hot_low_vdd, all held to 45 ohm, and the pull-up went from 40 to 48 fingers.
     - driver_rout rows in signoff/inj_driver.toml: 22.7 to 41.5 ohm over the six corners (design notes, Driver pull-up short of margin at ff, 1.62 V and 125 C).
   * - R28
     - The ring-down and power benches started from uic with 1.3 mA in the crystal and xin and xout at 0 V, so the first cycles clamped through junctions that the circuit does not have.
     - moderate
     - Both start from the operating point, where a current source across Lm sets the arm current and is gone 1 ps later, so every node starts at its DC value. Power starts at the regulated 0.43 mA and runs 40 us, ring-down at 0.525 mA.
     - steady_power 304.8 uW at typical (0.432 mA at the end of the run) and restart_off_time 274 us at typical (CI run of commit a0d18b2).
   * - R29
     - A set level proportional to temperature moves 1.71 times over the range, and a detector of xin's voltage turns the MIM's 11.5% into motional current, high at the slow corners.
     - serious
     - xo_alc senses v(xin) - 0.16 v(xout) through MIM couplings (C0's share of the arm current taken out) against the step between a standard and a low-threshold nfet. The sense has w Cc Rs = 3.5, so it is mostly a voltage sense, not the current sense of the plan, and the level follows the MIM upward.
     - amp_loop's steady_ma with the project's rows within 25% of 0.42 mA: 0.379 to 0.453 mA over the five corners (CI run of commit a0d18b2), 0.405 to 0.435 mA at tt over supply and temperature and 0.354 to 0.486 mA over the crossings (make crossings). The current sense is not built and is listed in signoff/pending (xo_alc_current_sense).
   * - R30
     - The first budgets contradicted each other, and Rn - Rm at boost within 0.9 of typical cannot be reached at fast_hot.
     - serious
     - Budgets from the model: set level 0.3 to 0.45 mA at typical, boost raised for the slow corners only.
     - amp_rn's Rn at boost: 871.7 ohm at typical, 860.9 and 839.6 at slow_cold and slow_hot (0.988 and 0.963 of typical), 806.2 at fast_cold and 733.3 at fast_hot at its own peak (CI run of commit a0d18b2).
   * - R31
     - During the chirp xin carries 148 to 279 mV of the driver's fundamental, which a detector reads as 0.8 to 1.3 of its level, so the filter would start cut when the driver releases.
     - serious
     - The filter and the shunt gate are clamped to ground while hold (drive_en) is high or en is low. xo_alc sits on xin and xout in the chirp bench and the driver's block deck.
     - handover_growth at every corner in the system bench (CI run of commit a0d18b2), now the startup bench, and tests/test_blocks.py checks that every amplifier deck of the model holds the regulator.
   * - R32
     - A stability row that starts from a settled regulator passes a filter 65 times too slow, and a short run can end before the level is reached.
     - serious
     - amp_loop starts with the crystal at 22 uA (5% of the level), boost high and the regulator at rest, releases boost at 160 us, and gives no figure when the level is not flat before the release and at the end.
     - amplitude_stability: overshoot 9.5 to 15.9% over the five corners (limit 20), settle_us 170 to 188 us (CI run of commit a0d18b2). The planted fault alc_reference_flavour (tests/faults) turns the threshold device into a standard nfet, and the row then fails. tests/test_amp_loop.py holds the envelope figures to known answers.
   * - R33
     - The model's Rn grid stepped 1.585 a point, 32 cycles each, so a regulator's knee fell inside one step.
     - serious
     - 21 points from 0.1 to 1 mA (20 a decade), each held 120 cycles before its window, five times 1 us, which bounds the regulator's filter (0.58 us on its capacitor and about 0.3 us at the shunt gate).
     - tests/test_blocks.py checks the grid, and tests/test_startup.py runs the model on a sharp knee against a closed form. The model agrees with the whole start-up on transistors at typical within 2.1% (R36).
   * - R34
     - amp_rn, frequency and power left xo_alc out, and the frequency grid started at 0.5 mA.
     - moderate
     - Every amplifier bench holds xo_alc; the frequency grid runs from 0.1 mA, its search keeps a bracket (design notes, Frequency bench search under the regulator), and the frequency run starts from the state run's nodes, the regulator's among them.
     - negative_resistance 449.1 ohm at worst (slow_hot), frequency_shift 3.05 to 7.65 ppm, steady_power 304.8 uW (CI run of commit a0d18b2).
   * - R35
     - The regulator adds amp_loop and a finer Rn grid to a CI run close to its CPU budget.
     - moderate
     - Each new run is timed, and the README gives CI's wall and CPU time.
     - README, Commands.
   * - R36
     - No row compares model and transistors where the regulator acts.
     - moderate
     - make transistor_startup runs again after the change.
     - The whole start-up on transistors at typical reaches 90% at 95.5 us, the model at 93.5 us (design notes, Whole start-up on transistors against the model).
   * - R37
     - The regulator's level rests on the threshold step between the standard and the low-threshold nfet. The kit's statistics move each flavour's threshold on its own, which no corner shows. The low-threshold nfet's global threshold alone at plus and minus 3 sigma moved the level to 0.339 and 0.513 mA at typical and to 0.249 mA at slow_hot, and at about 4.6 sigma the regulator takes the whole amplifier current at rest.
     - serious
     - A current sense with w Cc Rs at most 0.3, amplified by a ratio-set gain, against a flat threshold made of ratios and compared by a pair of one flavour.
     - xo_alc rebuilt: a current sense with w Cc Rs = 0.30, a ratio-set gain, a threshold made of a PTAT current and a VGS over poly, compared by one flavour. alc_threshold_global moves each flavour's global threshold by plus and minus 3 sigma at typical, and the threshold moves by 1.40% at most (row alc_threshold_global, at most 5%, CI run of commit 7673c3b). The floor's Rn with the control at its limit is 50.7 to 98.3 ohm (row regulator_floor_rn, missed at slow_hot and slow_cold, signoff/pending). The steady_ma rows hold at every corner (0.380 to 0.421 mA).
   * - R38
     - The filter's diode puts 300 to 840 kohm in series with its 200 kohm, so the pole sits at 1.5 to 3.4 us and not 0.9 us, and the model's grid hold and the frequency bench's settling rest on the wrong figure.
     - serious
     - The pole on a fixed resistor and capacitor, at most 1.5 us, measured by a bench whose figure the model and the frequency bench use.
     - The filter is 1.0 pF on 350 kohm. alc_filter measures 0.32 to 0.56 us over the corners (CI run of commit 7673c3b) at both bias levels (row alc_filter_tau, at most 1.5 us). The startup and frequency benches run alc_filter at their own corner and hold five measured time constants, and at least 3 us, before each window (tests/test_blocks.py, tests/test_frequency.py). The model's steady amplitude agrees with amp_loop's within 1.6% at every corner, and the frequency search's amplitude with amp_loop's within 0.6% where they share a supply and temperature (slow_hot, fast_hot, CI run of commit 7673c3b).
   * - R39
     - The regulator shunts amp_src to ground, 138 of the 160 uA at typical, so steady power is 305 uW against the plan's 200 uW.
     - moderate
     - The control lowers the amplifier mirror's input, with a floor, and never shunts mirrored current.
     - The control steers a copy of the reference away from the amplifier's own diode and shunts nothing. The project row steady_power_budget holds power.steady_uw to 200 uW at typical, and the power bench prints each block's share (99.9 uW, CI run of commit 7673c3b).
   * - R40
     - overshoot_pct is mostly the boost step over the steady level, and the loop is proportional through the diode, so the level moves 8 to 15% with the shunt current.
     - moderate
     - amp_loop also prints boost_ma and loop_overshoot_pct, the peak over the level being approached. The locked row keeps its definition.
     - amp_loop prints boost_ma and loop_overshoot_pct (row loop_overshoot, at most 5%): 0.19 to 0.21% over the five corners, and settle_release_us counted from the release (signoff sim on commit 1849e19).
   * - R41
     - At ss the level moves 10.3% with temperature, over the plan's 10%, and the notes called it the edge.
     - moderate
     - A miss is written as a miss, and the rebuilt threshold is flat over temperature.
     - make crossings prints the level at each crossing and, per process, its movement over supply and temperature against 10% (doc/crossings.md). Its last run is on commit fc4502e, before the sense was made partly capacitive (2.9% at tt, 4.2% at ss, 2.0% at ff). On the sense as built, the frequency bench's search over 1.62 to 1.98 V and -40 to 125 C moves the level by 4.1% at tt, 3.0% at ss and 5.6% at ff (CI run of commit 7673c3b), each within 10%. make crossings has not been run on the sense as built.
   * - R42
     - Comments disagree with the measured figures: the tail current, the supply claim, the sense capacitor's share of the load, the shunt mirror's ratio, and m=4 copies that share one mismatch draw.
     - moderate
     - Comments follow measured figures, and devices whose mismatch matters are separate instances or use mult.
     - xo_alc's and xo_bias's comments were rewritten with the rebuilt regulator and give the figures of amp_rn, amp_loop and alc_threshold. The pairs whose mismatch matters use m with mult. The sizes were read against the benches' figures, not by a second reviewer.
   * - R43
     - The datasheet's time from en to stay within 5% of the level is the 160 us boost release plus the settling after it, from a bench that starts at 22 uA with no chirp.
     - moderate
     - The row is named for what it is.
     - The datasheet's amplitude regulation table gives the settling within 5% of the level counted from the boost release, and says that the bench starts at 5% of the level with no chirp (amp_loop's settle_us less the 160 us release, 9.7 to 28.1 us, CI run of commit 0602568).
   * - R44
     - No planted circuit fault moves a figure of the model any more, because ring_resistor_length now fails chirp_bottom.
     - moderate
     - One circuit fault aimed at a row of the model at one corner, so that it costs one startup run.
     - The project row startup_budget holds startup.startup_us at typical to 110 us (93.6 us, CI run of commit 0602568). The planted fault boost_switch_from_vdda (tests/faults) takes the boost fingers' transmission gate from vdda instead of its diode (pb then, amp_ctl now), so the fingers never conduct. The model's Rn at boost falls from 870 to 574 ohm and its start-up at typical rises to 147.7 us, and the faults check counts it caught (CI run of commit 0602568).
   * - R45
     - The planted alc_reference_flavour leaves amp_loop with no figure, and a row without a value does not count as caught, so a regulator that kills the oscillator was a listed miss.
     - moderate
     - amp_loop prints steady_ma, the amplitude over its last 20 us, whether or not the level was reached, and the overshoot and settling figures only when it was.
     - Under alc_reference_flavour the crystal rings down and amp_loop prints 0.0087 to 0.0107 mA over the five corners, and steady_amplitude_low catches the fault (CI run of commit 0602568). tests/test_amp_loop.py holds the level of runs that never settle to known answers. That fault went with the first regulator. The rebuilt regulator's faults are aimed at amp_rn, alc_filter and alc_threshold (design notes, Planted faults of the regulator).
   * - R46
     - CI took 186 CPU minutes, over 95 minutes of wall time on 2 cores. The system and model benches ran the same ring sweep and driver twice a corner, and the two regulator faults rerun amp_loop at five corners each.
     - moderate
     - One startup bench per corner, which runs the block simulations once beside the whole circuit, the chirp bench's runs shortened, and a budget of 170 CPU minutes.
     - The startup bench (bench/startup.py) replaces the system and model benches, and the locked rows read startup.*. The chirp bench stops one code-63 period after its settle, 38% less CPU a run. KLU runs the four largest decks, and amp_loop stops at 260 us. CI took 166.0 CPU minutes and 27.5 minutes of wall time on 8 cores (CI run of commit 0602568, in the README). The regulator's faults now run the short benches instead of amp_loop at five corners.
   * - F5
     - The IP gives no clock and no ready flag, so the host holds boost for a fixed 160 us and squares XIN itself, and a part that starts in 93 us still costs 160 us of every wake.
     - serious
     - xo_clkout squares XIN, and ready rises at the level, opens a glitch-free gate on clk_out and ends boost inside the IP.
     - Not covered yet. signoff/pending lists xo_clkout and xo_ready.
   * - P1
     - With w Cc Rs at most 0.3 the sense is about 50 mV, less than a pair's own transition, so a bare pair sets the level by its PTAT curve and at 125 C goes to its limit at zero amplitude.
     - serious
     - The sense is amplified by a ratio-set gain to at least 7 nUT at 125 C before the comparison.
     - The sense is amplified in a weak-inversion pair into poly loads before the comparison. At the threshold it reaches 158 to 197 mV at the comparison pair (alc_threshold, signoff sim on commit 1849e19), 3.5 to 4.4 nUT at 125 C, under the plan's 7 nUT, and signoff/pending lists alc_sense_gain.
   * - P2
     - ready at 0.85 of the threshold fires at 0.75 to 0.80 of the settled level, because the proportional loop settles above its threshold's level.
     - serious
     - Two identical comparisons, ready on the full amplified sense and the regulator on a tap of it, with the droop held to 5% or removed.
     - The droop is printed by amp_loop (droop_pct, row regulator_droop, at most 5%) and misses at every corner, 21 to 38%. signoff/pending lists it with three recorded settings (design notes, Loop, droop and a limit cycle). The ready comparison is not built.
   * - P3
     - A floor at a small-signal Rn of 2 Rm sits on the regulated operating point at slow_hot, and a floor that tracks the reference holds fast_hot near 0.70 mA.
     - serious
     - The floor is at most 0.6 of the smallest regulated pair current, and its small-signal Rn stays above Rm.
     - amp_loop prints the pair current at the level over the floor measured in the same deck (row regulator_floor_ratio, at least 1.5): 1.57 to 2.47 over the five corners (signoff sim on commit 1849e19).
   * - P4
     - The amplifier mirror, the regulator's bias and the PTAT current all hang on the reference's own diode, so lowering the mirror's input lowers the threshold with it, a loop that latches at the floor.
     - serious
     - The amplifier and boost mirror get their own diode fed by a copy of the reference, and the control subtracts from that copy only.
     - The amplifier and boost fingers mirror their own diode amp_ctl, fed by xo_alc's copy of the reference, and the floor hangs on pb. amp_rn prints the threshold with the control at rest and at its limit (row regulator_threshold_still, at most 1%), under 1e-8% at every corner.
   * - P5
     - The plan's CPU lines add up to 181 to 226 minutes against 170, before a co-simulated amplitude loop with the squarer.
     - serious
     - Ready rows from a short run from 0.6 of the level, 8 mismatch samples a corner for the squarer, the chirp bench shortened, and a plan of 150 minutes.
     - The chirp bench is shortened (R46). The ready and squarer benches are not built yet.
   * - P6
     - Steady power with the squarer comes to 200 to 225 uW against 200 uW.
     - moderate
     - A current budget for each block, printed by the power bench.
     - The power bench prints each block's supply current: reference 14.9, pair 12.2 and regulator 28.4 uA at typical, 99.9 uW in all (CI run of commit 7673c3b). The squarer is not built yet.
   * - P7
     - ready ends boost, and at 0.8 of the level the rest of the growth runs at steady bias, 4 to 7 us later.
     - moderate
     - ready at 0.90 to 0.97 of the settled level, and the model releases boost at ready.
     - Not covered yet.
   * - P8
     - With xo_ready driving boost, amp_loop's sequence no longer exists in the product.
     - moderate
     - amp_loop keeps the bench driving boost for the locked row, and a separate ready run has xo_ready drive it.
     - Not covered yet.
   * - P9
     - A noise estimate from the spot density at 24 MHz reads about 10 dB too good for a zero-crossing stage, and a standard-threshold first stage sits in a dead band at ss, 1.62 V, -40 C.
     - moderate
     - Noise as jitter from the stage's band-integrated noise over its slope, a low-threshold first stage, and current and noise at every corner.
     - Not covered yet.
   * - P10
     - en falling powers the squarer down and can cut the last clk_out pulse short, and ready is sticky if the amplitude later collapses.
     - moderate
     - The datasheet tells the host to stop using clk_out before lowering en, and states the sticky ready.
     - Not covered yet.
   * - F6
     - Start-up at ff, 1.62 V, 125 C takes 1.37 of typical: the low-threshold PMOS leaves saturation early in the swing.
     - moderate
     - The pair's PMOS well sits on vdda at boost.
     - make startup_crossings, 0.928 to 1.194 of typical.
