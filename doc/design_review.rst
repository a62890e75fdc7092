Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification and the plan. Their cases are R1 to R7 and the minor row (Design review of the plan, sections R1 to R7 and Minor). A later reading of the plan and the specification added C1 to C4. Once the first transistor loop had landed, its netlists, benches, loop run and notes were read the same way, which gave R8 to R11 (Design review of the plan, part Review of the first transistor loop). F1 to F4 are faults of the same kind that the work itself met.

Each row gives the failing case, its severity, the fix, and the test or run that covers it. A bench is run as ``signoff sim signoff/chobrel.toml BENCH --corner C``, and each figure says whether it comes from the model or the schematic. Where a test is not built or a run has not been made yet, the row says so, and the item stands in the pending list (``signoff/pending``). Design failure notes are cited by their titles and are in ``doc/failures/``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Kvco from two counts of divided cycles over 128 reference cycles reads 2.67 counts at N = 16 and 0.5 GHz/V, so the trimmed gain is x1.33 or x0.67 and the bandwidth 10.6 or 5.5 MHz. The untrimmed gate moves it further and Kpd is never measured.
     - serious
     - The prescaler counts the ring divided by 4 over 256 cycles at each preset (at least 21 counts). The pump gate lasts k = 4 ring periods, so D = k/N is exact, and trim = round(T0 · N / ΔC). Presets and control range are fractions of vdd.
     - The gain bench trims each ratio from 12 to 16 with each gain count at its worst by one and prints ``bw_mhz`` and ``pm_deg`` for both count differences, and ``kpd``. The model gives 7.56 to 8.06 MHz at tt, 7.00 to 7.46 MHz at ss and 8.07 to 8.84 MHz at ff, with at least 57.7°, from a Kpd of 1.068 to 1.170 V/rad on the schematic (``signoff sim signoff/chobrel.toml gain`` at each corner). The trim arithmetic is covered by ``test_first_cut_gives_trim_sixteen``, ``test_trim_scales_with_ratio`` and ``test_trim_rounds_half_up``, and the logic's divider by ``test_trim_divider_follows_the_rule``. The ``pulser`` bench measures the gate at every corner.
   * - R2
     - One divided count is 0.78 % against a 2.5 % band step, so lock lands at 9.4 % or 90.6 % of the control range at tt and outside it at ss and ff.
     - serious
     - Counts of the ring divided by 4, a final choice between neighbours over 256 cycles, a ratiometric control range, and bands that tune at least 6 % with steps of at most 0.6 of the smallest range.
     - The osc bench measures all 32 bands at 2/7, 1/2 and 5/7 of the corner's vdd, runs the logic's search with integer counts at the worst window phase for N = 12 to 16, and prints the overlap of each pair of neighbours and the lock voltage of each ratio. On the schematic the least overlap is 69.6 % at tt, 46.5 % at ss and 84.8 % at ff (bands 29 and 30), and the lock voltages lie between 32.3 % and 72.2 % of the control range over the three corners (``signoff sim signoff/chobrel.toml osc``). The band sweep at tt needed 1 aF on every node to run through (Band sweep aborted at tt on a static node). The ``band_bits`` fault, applied to a copy, read a least overlap of -128.7 % at tt. ``test_decision_on_a_boundary_takes_the_wrong_way_bound`` and ``test_worst_search_goes_wrong_on_a_boundary`` put a target on a decision boundary.
   * - R3
     - A single dead zone lets the helper park up to 200 ps off, where the sampler pulls toward the next lock point and the two pumps fight.
     - serious
     - A two-level dead zone, narrow (40 to 100 ps) during pull-in and wide (300 to 800 ps) after capture.
     - The ``pfd`` bench measures both zones at every corner, and the gain bench reads 63 to 65 ps and 508 ps at tt on the schematic. In the model, ``test_capture_stays_inside_the_wide_zone`` starts capture at plus and minus the narrow zone less 20 ps with the sampler's null at 16 points of a ring period, at N = 12 and 16 and drifts of 0 and 2 ps a cycle, and the edge stays within 300 ps. The loop bench counts qualified helper pulses after the start (``fired_events``) with the wide zone set, and read 0 at tt and ss in the whole sign-off run of its earlier form. ``make capture-tt`` runs the short transistor sweep of the schematic at tt and N = 14: starts at +42.8 ps and -44.8 ps (narrow zone less 20 ps) with the lock point at three places over a 238 ps ring period. No qualified helper pulse followed capture, and the divided edge came no further than 110.5 ps from its reference against a 508 ps wide zone (The capture sweep, in `doc/`). It does not cover N = 12, which only the model's test reaches. The slip at larger drift is F2.
   * - R4
     - With the helper holding the divided edge, every window counts 32 +/- 1 whatever the sampler does, so a dead sampler still asserts lock.
     - major
     - The pfd's qualifier sets a sticky ``fired`` flag, and lock needs it clear. The sequencer also confirms a qualified capture for 12 more windows with lock low (F1).
     - The ``pfd`` bench sets and clears ``fired``. The logic bench passes ``sampler_gain_zero`` (tt, N = 14, lock stays low and ``start_failed`` follows) and ``sampler_slip`` (lock drops, a new search runs and the loop locks again). Three dead-sampler cases still assert lock and stay in as listed misses, so R4 is open (F1).
   * - R5
     - 40 °C at 300 ppm/°C uses the control range from a lock at 10 %, and a constant-gm current with an ideal resistor drifts about 2200 ppm/°C.
     - major
     - A CTAT share in ring_control, a drift measurement on the osc bench, and ramps sized from it.
     - The osc bench prints ``drift_ppm_per_c``, the largest drift of the chosen bands at the mid preset over 20 °C toward the middle of the temperature range. On the schematic it is +231 ppm/°C at tt, +106 at ss and +55 at ff, inside the 300 ppm/°C budget. ``chobrel.ramps`` sizes both ramps from these figures and the worst landings of the whole sign-off of 5c56288 (32.3 % of the control range at ff, 72.2 % at ss). The absorbed ramp moves the lock by 13.9 % of the control range, half the margin to the nearer edge (61.9 °C at the tt drift), and the steep one by 1.5 control ranges, which at the measured drift needs more than the -40 to 125 °C range and is applied to the plant as the equivalent frequency drift. ``make bringup`` runs both from the lowest and the highest landing, up and down, with the bring-up library driving ``chobrel_ctrl`` in Icarus around the plant at tt. The absorbed ramps held lock, and the steep ones lost it, were reported and locked again after a new band search (Bring-up library, in ``doc/``). The plant's ring keeps tuning past the control range, so the steep ramps lose lock only where vctrl reaches a rail, and no transistor bench covers the loop there.
   * - R6
     - The model's R, C1 and C2 were typed in, so a planted filter fault could not move a model row.
     - major
     - The gain bench fits R, C1 and C2 from an .ac run of loop_filter at each corner.
     - The gain bench fits the filter and hands the fit to the model's bandwidth and phase margin (6.400 kOhm, 18.603 pF and 1.440 pF at tt on the schematic). The ``filter`` bench checks the same values at every corner. The fault ``filter_resistor`` enters R ten times low and must fail ``phase_margin``. Applied to a copy and run through the gain bench at tt, it fitted R at 0.640 kOhm and gave a phase margin of 9.35 to 9.66° and a bandwidth of 3.95 to 4.08 MHz, and the helper's pull-in never settled at N = 12. The gain bench then prints no lock time, so the cold start row has no figure and fails too.
   * - R7
     - A loop deck of about 450 devices over 0.45 us needs under 3 ms a point to finish in 25 minutes, and faults rerun long benches.
     - major
     - Separate osc, gain, noise and loop benches, settling judged at 2 %, the CPU time printed by the loop bench, and the two-run form where a corner needs more than 25 minutes.
     - The loop bench counts device evaluations, projects the corner's CPU time from them before the main run (``projected_cpu_minutes``) and takes the two-run form where the whole deck projects over 30 minutes. The whole deck counted 22.1 CPU minutes at tt and 20.9 at ss. At ff it projects 33.4 minutes, so the bench takes the two-run form, which counted 26.1 minutes, and ``make loop-ff-whole`` runs the whole deck outside CI in 32.3. In the whole sign-off on a clean clone, the loop bench took 17.9, 17.0 and 20.4 CPU minutes at tt, ss and ff, the osc bench 4.1, 3.7 and 6.1, the gain bench 3.3, 3.5 and 4.8 and the noise bench 2.9, 2.8 and 4.3, and the whole run 136.5 CPU minutes and 34.5 minutes of wall time on 8 cores. The osc bench is over the plan's 5 minutes at ff. The whole sign-off of 987397c, with the flow bench and its fault, took 215.5 CPU minutes and 56.3 minutes of wall time on 8 cores (L2).
   * - minor
     - The first-cut filter gave 9.1 MHz, a ring at -85 dBc/Hz gave 1.8 ps, and a 2.2 fF hold capacitor gives 1.58 mV of kT/C noise at 125 °C.
     - minor
     - The filter now gives 8.1 MHz with 58° including the 1 ns sampling delay, the ring budget is -88 dBc/Hz, and the hold capacitors are at least 2.5 fF.
     - The gain bench gives 7.81 to 8.33 MHz and 58.7° at tt (model). The noise bench gives -94.2 dBc/Hz at 1 MHz for the ring alone (model estimate from the schematic's sensitivity and device noise). The hold capacitors are 3 fF each in the sampler schematic, and the noise bench reads them from the netlist for the kT/C term.
   * - C1
     - Four inverting stages give positive common-mode feedback, so the ring can rest at 0/0, 1/1 around the loop when ``en`` rises, and every count is then 0.
     - serious
     - While ``en`` is low a pmos in every ring_stage pulls out_p high and the keepers hold out_n low, so the ring always starts from a differential state.
     - The ``vco_start`` bench raises ``en`` with no initial condition at every corner and checks that the ring settles within 64 reference cycles.
   * - C2
     - ``step_error_pct`` divides the rms difference by the initial step, so a long run hides a loop gain that is off by two (12 % for a 67 % error).
     - major
     - The comparison divides the rms difference by the rms of the model's own response from its final error, which reads about 67 % in that case.
     - The loop bench's ``step_error_pct`` uses that normalisation up to 20 cycles after settling, with ``test_step_error_normalises_by_the_response_not_the_run`` and ``test_step_error_reads_a_gain_of_half_over_twenty_percent``. ``chobrel.lock.step_error_vs_response_pct`` has its own test. ``signoff sim signoff/chobrel.toml loop`` gives 17.3 % at tt, 27.4 % at ss and 15.1 % at ff (two-run form) against the 20 % of ``model_agreement``, and the whole deck at ff gives 19.3 %. The miss at ss is open (Model and transistors apart at the slow corner).
   * - C3
     - Pull-in and capture have no time-out, so a reference that misses edges at handover leaves the sequencer waiting with lock and ``search_failed`` both low.
     - major
     - Pull-in (600 reference cycles) and capture (300) time out, and ``fired`` in capture or confirmation ends the attempt. A new attempt starts from bias, and the last of the programmed attempts sets ``start_failed``.
     - The sequencer and the model's cold start both end each step this way. ``test_cold_start_flags_a_slow_pull_in`` covers the pull-in limit in the model. The logic bench reaches ``start_failed`` after three failed attempts in ``sampler_gain_zero``, and ``reference_lost`` checks that a reference missing in lock is flagged and the sequence restarts when it returns. No case drops reference edges at the handover itself.
   * - C4
     - The search counts only at the middle preset, so a target inside band 0's range but below its middle is refused with ``search_failed``.
     - major
     - The search always takes the nearest band, and ``search_failed`` is set only when the target count lies more than two counts outside the gain step's counts at the low and high presets. The osc bench uses the same rule.
     - The rule is ``chobrel.counting.search_failed`` in the model and the benches and ``band_fails`` in the sequencer. ``test_search_failed_only_two_counts_outside_the_range``, ``test_end_band_rule`` and ``test_cold_start_takes_band_zero_within_two_counts`` cover it in Python, and the logic bench passes ``low_in_band0``, ``search_failed_above`` and ``search_failed_below``. The osc bench prints ``search_failed_ratios`` and leaves out the lock voltages where a search fails.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The loop run starts 30 ps from the loop's own lock point, a held difference of 0.6 to 0.9 V, past the pump's 0.4 V linear range. At tt a ring 20 ps late gives 0.903 fC a cycle and 20 ps early 0.437 fC, an average slope of 0.64 of the small-signal one, which matches the 0.655 of the predicted gain that the transistor step fits. A linear model of the block gains disagrees with the transistors although both are right.
     - major
     - The model's step uses the charge per cycle against timing error, Q(e), measured at the corner over at least +/-40 ps. Bandwidth and phase margin use its slope at the lock point.
     - The gain bench and the loop bench measure Q(e) on the schematic from -55 to +55 ps at trim 16. At tt the slope at the null is 1.05 of the block prediction and a ring 25 ps late gets 0.63 of it (Loop gain short in the 20 ps step). The loop bench compares its step with the model's Q(e) step in ``step_error_pct``: 17.3 % at tt, 27.4 % at ss and 15.1 % at ff, and 25.6 % at ss once the model carries the ring's poles (R14). ``test_compressed_pump_slows_the_step`` shows that the slope alone misses the 20 ps response.
   * - R9
     - The loop bench's trim leaves out N, so the loop gain is x1.167 at N = 12 and x0.875 at N = 16 against N = 14, which uses 29 % of the +/-25 % budget. Only N = 14 is run, so nothing shows it.
     - major
     - trim = round(T0 · N / ΔC) in bench, model and logic.
     - ``chobrel.counting.trim_code`` carries N and serves the gain, loop and noise benches and the model, and the sequencer's divider takes the ratio. ``test_trim_scales_with_ratio`` checks N = 12 and 16 at 0.98, 1.372 and 1.97 GHz/V and shows that leaving N out misses by more than a trim step. The logic bench checks each trim that it reads against the rule. The gain bench gives 7.56 to 8.06 MHz over N = 12 to 16 at tt, 7.00 to 7.46 MHz at ss and 8.07 to 8.84 MHz at ff (model).
   * - R10
     - With the gate shut, dump less vctrl is 35 mV at tt, 39.7 mV at ss and 30 mV at ff at 2/7 of vdd, because the follower's tail leaves saturation as vctrl falls. Each gate opening then moves an estimated 0.04 to 0.08 fC into vctrl, 1 to 1.5 ps of extra static phase offset. The pump benches switch the gate only at vdd/2.
     - minor
     - The charge mattered, so the dump follower is now a mirror-loaded pair, and the dump node stays within 11.3 mV of vctrl over the control range.
     - The ``pump_dc`` bench switches the gate at 2/7, 1/2 and 5/7 of vdd and prints the worst charge into vctrl over one cycle at zero input, judged by the project's row ``pump_zero_charge`` (at most 0.05 fC, the charge that moves lock by 1 ps). Schematic, ``signoff sim signoff/chobrel.toml pump_dc`` at each corner: 0.017 fC at tt, 0.020 fC at ss and 0.022 fC at ff, against 0.043, 0.048 and 0.037 fC before the change (Dump node off vctrl at the ends of the control range).
   * - R11
     - Each pump mirror carries about 0.4 uA a side, an estimated pole near 0.9 ns against a 0.95 ns gate, so part of each gate's charge would follow the previous held value. That delay lies beyond the plan's td and lowers the phase margin, and a bench with a steady input cannot see it.
     - minor
     - The gain bench measures the charge of the cycle that follows a step in held value, and the model takes td from it.
     - The gain bench holds each timing error for two cycles. At tt the first cycle after a step within 15 ps of the null delivers 1.14 of the settled charge on the schematic, so the pump overshoots rather than lags (Pump overshoots after a step in held value). The model has no lead, so it takes td as the gate's centre, 0.673 ns at tt, which understates the phase margin by about 1°. The margins of 58.8° at tt, 58.4° at ss and 57.7° at ff include it, with td of 0.674, 0.681 and 0.664 ns.

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - ``step_error_pct`` read 27.3 % at ss against 20 %, and the miss was put down to the ring following vctrl with 0.83 of its static Kvco about 2 ns late. A +10 mV vctrl step at ss reaches 47 % of its frequency step at 1 ns, 96.5 % at 4 ns and all of it from 6 ns: two poles near 0.35 and 1.05 ns and no loss of gain, and a Kvco scaled to 0.83 still left 24.6 %.
     - major
     - The gain bench and the loop bench fit two poles to the ring's excess phase after a vctrl step (``chobrel.ring_poles``), and the model carries Kvco / ((1 + s τ1)(1 + s τ2)) in G(s) and in its step, with no scaling of Kvco. The settling run's behavioural ring carries the same poles.
     - Schematic, ``signoff sim signoff/chobrel.toml gain`` at each corner: poles of 0.158 and 0.878 ns at tt, 0.158 and 1.288 ns at ss, 0.131 and 0.658 ns at ff, which cost 1.6 to 2.4° of phase margin (model). ``signoff sim signoff/chobrel.toml loop --corner ss``: 25.6 %, still over 20 %, and ``--corner ff``: 14.9 % in the two-run form, whose behavioural ring carries the same poles. The rest is mostly a 2.2 ps offset of the lock point, not traced (Model and transistors apart at the slow corner). ``tests/test_ring_poles.py`` recovers known poles in both orders, far apart, nearly equal and single, and refuses short or garbled crossings, and ``tests/test_model.py`` shows the margin falling by atan(ω τ1) + atan(ω τ2) and a step with poles lagging one without. The run at tt with doubled wire loads has not been made.
   * - R12
     - Random jitter read 19.4 ps at tt, 16.7 ps at ss and 17.8 ps at ff against 4 ps. The ring's frequency was set by current that vctrl hardly moved: of 58 uA in the starving diode at tt, 1.7 uA came from vctrl, so noise on the starve nodes counted 26 to 41 times more than on vctrl.
     - critical
     - Each starving device of ring_stage is split into 455 fixed fins on ``fix_n`` and ``fix_p`` and 65 tuning fins on ``tune_n`` and ``tune_p``. ring_control drives the fixed lines from a 100 uA fixed chain whose RC filter (500 kOhm, 20 pF) sits on the gate of a small mirror, with a bypass closed while ``settle`` is high, and a last diode with 20 pF drives each line. A tuning chain that only vctrl moves drives the tuning lines (0.37 and -0.56 V/V at ss). ``chobrel_ctrl`` raises ``settle`` for the cold bias step.
     - Noise bench (model estimate from the schematic), ``signoff sim signoff/chobrel.toml noise``: 3.31 ps at tt (N = 12) and 2.43 ps at ss (N = 13) on the tree of 5f15bb3, 3.70 ps at ff (N = 14) on the tree of 4d3494f, so the jitter row is met at every corner. The fixed-line drivers give 3.14, 2.25 and 3.53 ps of it, the fixed lines' filter 0.50, 0.29 and 0.69 ps, the tuning chain 0.32, 0.28 and 0.31 ps, the bias and fixed chain under 0.11 ps, against the plan's 0.5 ps for bias and ring_control and its 1.2 ps target, so ``fixed_line_noise`` stays in the pending list. The logic bench checks ``settle`` on every reference edge, and ``vco_start`` runs the real start, bypass included, at every corner. The README gives the jitter by source at each corner.
   * - R13
     - At fixed codes and tt, ten seeds ran the ring from 2.98 to 5.92 GHz, because every starving current was mirrored from the bias's 2-fin devices; band 31 at ss had 5.9 % of margin.
     - critical
     - The fixed chain and the new ring core of the bias (``bias_ring``, K = 16 at 320 nm) carry DC only and take length and fins instead of current, and the band plan keeps 10 % of margin at both ends at every corner with no mismatch.
     - Mismatch bench (schematic), ``signoff sim signoff/chobrel.toml mismatch``, ten fixed delvtrand seeds on every device: band 0 at the bottom reaches at most 2.75 GHz at tt and 3.24 GHz at ff and band 31 at the top at least 5.69 GHz at tt and 5.96 GHz at ff (tree of ef5b820), and 2.43 and 5.38 GHz at ss (tree of dbb38b6, the same ring cells), so both locked range rows are met. The ring's sigma at fixed codes is 4.8 % at tt, 2.7 % at ss and 6.7 % at ff against the plan's 3 %. The osc bench gives 2.525 and 5.937 GHz at tt, 2.269 and 5.461 GHz at ss and 2.884 and 6.367 GHz at ff with no mismatch (tree of 89fc6e6).
   * - R17
     - Each fixed line drives about 3640 fins of gate, whose tunnelling current of 0.14 to 5.5 nA would drop millivolts across a filter resistor on the ring's gates and arrive 26 us after ``settle`` falls.
     - critical
     - The filter sits on the gate of a small mirror (N10, 116 fins at 320 nm), never on the ring's gates, and the lines are driven by diode-connected mirrors with 20 pF each.
     - Osc bench (schematic), rows ``settle_line_shift_uv`` and ``settle_ring_shift_pct``, operating points with ``settle`` high and low: the lines move 17.5, 45.5 and 9.4 uV and the ring 0.012, 0.017 and 0.010 % at tt, ss and ff (tree of 89fc6e6), and 27.6 uV and 0.0124 % at the fast-hot crossing (the bench's own settle runs on the crossing's header, Drift run stops at the fast-hot crossing). The filter node draws about 43 pA at ff and 125 °C (Gate current of the filtered mirror across the filter resistor). Bias and ring_control draw 0.514 mW together at tt (operating point, tree of 89fc6e6). Holding the lines also showed that the stage enable kicks them by about +0.2 and -0.23 mV, which the benches now take up (Charge run walking off its levels after the ring's enable), and which stays open as ``enable_line_kick``.
   * - R21
     - Without an enable in ring_stage, the ring could be stopped only through its starving lines, which either left it running at 2.6 of its 3.0 mW or dumped about 7 pC from each line.
     - major
     - Each starving path of ring_stage has a series enable (N30, N32, N34 and N36, 520 fins at 20 nm), so the ring stops while its lines stay driven.
     - The enables are in the cell and every ring deck starts the ring through them. The standby deck (2 us of standby, the lines within 50 uV on waking, the frequency within 0.1 % 100 ns later) belongs to the standby mode, which is not built; the enable's kick of about 0.2 mV on the lines (``enable_line_kick``) would miss its 50 uV as the cell stands.
   * - Minor
     - The ff spur of -53.9 dBc came from the ten-cycle transistor run of the two-run form with its start inside the FFT window. The whole ff deck gives -82.8 dBc.
     - minor
     - The spur is read only over whole reference periods after the error has settled within 2 % of its step. Where the transistor run holds fewer than two such periods, the bench says so and takes the spur from the settling run's settled periods.
     - ``test_window_before_the_settled_instant_raises``, ``test_a_settling_ring_leaks_into_the_sidebands`` and ``test_ten_cycles_reads_the_spur_only_after_settling``. ``signoff sim signoff/chobrel.toml loop --corner ff``: the transistor run holds no settled period, and the settling run gives -69.5 dBc over 16 settled periods (transistor pump, sampler and filter, behavioural ring).

Findings of later work
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With the sampler's gain at zero, the helper's residual drift after the handover (0.23 to 2.8 ps a cycle in the model) does not carry the divided edge out of the 500 ps wide zone within the 8 lock windows, so ``fired`` stays clear, every window counts 32 and lock is asserted.
     - major
     - Partial. A qualified capture is confirmed for 12 more windows with lock low, and a loss during them is a failed attempt. This adds 1.28 us to the cold start. A drift below about 0.7 ps a cycle still goes unseen, and a handover test that only a working sampler passes is not designed (Lock asserted with a dead sampler, in the model and in the logic).
     - The logic bench's plant asserted lock in 11 of 18 dead-sampler runs with a one-window hand-over and in 15 of 18 with the present two-window hand-over (tt, ss and ff, N = 12, 14 and 16, both signs of the pump's offset). ``sampler_gain_zero_tt_12``, ``sampler_gain_zero_ss_12`` and ``sampler_gain_zero_ff_14`` are kept as listed misses, and ``test_cold_start_with_a_dead_sampler_stays_unlocked`` is a listed miss in the model's tests.
   * - F2
     - The pull-in hands over after one quiet 32-cycle window inside the 63 ps narrow zone, which admits up to about 4 ps a cycle of drift. The compressed pump gives at most about 0.8 fC a cycle, so at that drift the divided edge goes out to 862 ps at N = 16, past the wide zone. ``fired`` then ends the attempt, and the second attempt takes the cold start past 10 us.
     - major
     - The pull-in hands over after two quiet windows (the ``CONTROL.quiet`` field), which halves the admitted drift (Capture slips at the drift the hand-over admits, Cold start slips out of the wide zone at ss). On the split-starving ring two windows let one start offset of N = 16 at ss slip, and the reset value is now 3, a third of the first drift (Cold start at ss and N = 16 restarts on the split-starving ring).
     - ``test_capture_at_the_admitted_drift`` gives 256 ps at N = 12 and 216 ps at N = 16 at the admitted 1.97 ps a cycle, inside 300 ps. The gain bench's cold start at ss locks every start offset at every ratio in at most 8.84 us (model, ``signoff sim signoff/chobrel.toml gain --corner ss``), where one window had cost a retry and 14.48 us. The logic bench's ``quiet_windows_field`` case runs with the field at 2. With three windows the gain bench's inputs at tt, ss and ff (tree of 9b3ca97), walked again in the model, lock every start offset of every ratio in at most 9.05 us (ss, N = 12), where two windows took 15.12 us at ss and N = 16.
   * - F3
     - The lock windows were read on the reference edge, where the sampler puts the divided edge in lock. The first window counted 33, later ones 32, and the drift stayed at +1, so lock was asserted only at N = 14 and one start offset. In silicon the counts would be 31 or 33 at random.
     - serious
     - The model reads each window half a reference period after the reference edge (``window_offset``), and the sequencer's first synchroniser stage samples the Gray count on the falling edge of ``ref_clk`` (Lock windows read on the divided edge).
     - ``test_cold_start_locks_in_time`` locks at N = 12, 14 and 16 from three start offsets, and the logic bench's lock cases lock at tt, ss and ff, N = 12 and 16, with the sampler's null up to 0.45 ring periods from the divided edge.
   * - F4
     - The noise bench's estimate of random jitter (model, from the schematic's sensitivities and BSIM-CMG's default device noise) is 19.4 ps at tt, 16.7 ps at ss and 17.8 ps at ff against the specification's 4 ps. The ring alone gives 0.54 to 0.87 ps of it. The noise of bias and ring_control at the starving gates sets the figure, because vctrl moves the starve nodes by only about 0.036 V/V while the ring follows the starving current almost in proportion.
     - serious
     - Not fixed in the cell. The fourth attempt, a 16 MOhm and 0.5 pF filter between bias_n and the fixed-share mirror with a bypass for the first 100 to 200 ns and a mirror chain 16 times wider, gives 2.86 ps at tt, 3.19 ps at ss and 2.74 ps at ff in a copy of the noise bench with later kicks, for about 1.2 mW more. It is kept as a candidate patch, because the gain and loop benches cannot yet measure a ring that settles over 50 ns (Random jitter set by the bias and ring_control, Benches that expect the ring settled within a few nanoseconds).
     - The noise bench prints ``rj_ps`` for each ratio and the worst ratio's share of each source (``bias_ps`` for this path), and breaks that down by block and device. It converges at ff since its cold-corner ``.noise`` decks use gmin stepping (No operating point for the noise bench at ff). The ``jitter`` row stands in the pending list.

Wire loads and crossings
------------------------

The doubled wire-load study (``make -j 3 wire-loads``, Doubled wire loads in ``doc/``) runs the osc, gain and noise benches at every corner, and the loop bench at tt, with ``cwire`` at 0.15 and 0.3 fF. The crossing study (``make crossings``, Block benches at the crossing corners in ``doc/``) runs every block bench once at ss and -40 °C (ss_cold), ff at 125 °C and 0.665 V (ff_hot_low), ss with passives at -20 % and -10 % (ss_passives_low) and ff with passives at +20 % and +10 % (ff_passives_high). W rows come from the first study and X rows from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss_cold the ``vco_bands`` and ``vco_start`` decks found no operating point for the disabled ring, whose nodes are set only by leakage, so the ring's rows had no figure there.
     - major
     - Both decks shunt every node with 10 GΩ, as the osc bench's decks did (Ring decks without an operating point at ss and -40 °C).
     - At ss_cold the ring meets every row on the schematic: band 0 low end 2.050 GHz, band 31 high end 5.191 GHz, tuning 10.30 % and 9.96 %, start 8.47 ns (``make crossings`` on e3ef7ed). The figures at tt, ss and ff agree with the 1 TΩ decks to four digits. The row ``vco_start_slow_cold`` runs the start at ss and -40 °C in every sign-off.
   * - X2
     - At ss_passives_low band 0 tunes 5.41 % and band 31 5.20 % against 6 %. The bias unit follows its resistor (12.0 uA against 9.3 uA at ss) and raises the fixed share of the starving current.
     - serious
     - Not fixed (Band tuning short with slow transistors and low passives). The osc bench there still meets range, overlap and lock voltage.
     - ``vco_bands`` at ss_passives_low in ``make crossings`` on 5c56288, schematic. The case stands in the pending list (``crossing_ring_tuning``). It cannot be a row with an ``at`` setting, because ``signoff`` refuses ``rscale`` on a deck that never names it.
   * - X3
     - The hold droop is worst with ff transistors at 125 °C and 0.665 V, 10.52 mV against 1 mV, and reads 6.58 mV at ss_passives_low.
     - serious
     - Not fixed, for the reason of the ss row (Hold droop worst with fast transistors at 125 °C).
     - ``pump`` in ``make crossings`` on 5c56288, schematic. The row ``hold_droop_fast_hot`` runs the case in every sign-off and stands in the pending list.
   * - X4
     - At ff_hot_low the pump's gm at trim code 1 is 4.18 % above a sixteenth of code 16 against 4 %, because the 30 off trim fins leak into their legs.
     - minor
     - Not fixed (Trim error at code 1, fast and hot). Trim switches at 60 nm balance the leakage against the live switch's resistance and gave 0.95 %, but the loop bench's charge pre-run at ff then found no operating point, so they were taken back. Rvt switches at the legs' foot broke ``pump_sign_early`` at ss.
     - ``pump_dc`` in ``make crossings`` on 5c56288 (4.18 %), schematic, and on e3ef7ed with the 60 nm switches (0.95 %); the whole sign-off of a48a7d2 and ``signoff sim signoff/chobrel.toml loop --corner ff`` showed the stopped pre-run. The case stands in the pending list (``crossing_trim``).
   * - X5
     - The preset step read -5.36 % at ss_passives_low and +2.50 % at ff_passives_high against ±2 %, because the ladder's end switches and resistors spread the same way there. The step sets the gain count and so the trim.
     - major
     - The ladder's end switches have three times the fins and its end resistors are 1205 Ω (Preset step out of range at the passive crossings).
     - The ``filter`` bench gives -1.32 % to +1.31 % over tt, ss, ff and the four crossings, with at most 4.57 nA of leakage and 144 ns of settling (``make crossings`` on e3ef7ed, and ``signoff sim signoff/chobrel.toml filter`` at each corner). It runs only in ``make crossings`` at the passive crossings, for the ``rscale`` reason of X2.
   * - X6
     - In the gain bench's cold start (model) at ss_passives_low, N = 13, 14 and 16 never lock and N = 12 and 15 take 15.9 to 16.1 us; at ff_hot_low N = 14 and 15 take 16.05 us, against 10 us. The helper loop's damping falls to about 0.32 and 0.40.
     - serious
     - Not fixed (Cold start past 10 us at the crossings). Restoring the band's tuning range (X2) is the likelier mend, since the helper pump's current is near its ceiling.
     - The gain bench at ss_passives_low and ff_hot_low on the tree of 62a075b, run once outside the make target, model figures. The case stands in the pending list (``crossing_cold_start``).
   * - W1
     - With doubled wire loads the phase-step response of the transistor loop at tt is 30.4 % of the step from the model's, against 20 % (16.8 % with nominal loads). The transistor loop starts more slowly and settles about 2 ps from the model's lock point, as at ss with nominal loads.
     - major
     - Fixed on the split-starving ring: the model carries the ring's two poles (R14), the benches hold the fixed lines after the enable, and the loop bench sizes its runs from the model's settling (Model and transistors apart with doubled wire loads, Loop at tt settles too late for its run).
     - ``loop`` bench at tt in ``make -j 3 wire-loads`` on a clean clone of 59307de, two-run form: 6.0 % with nominal and 5.6 % with doubled loads, 106 and 104 locked cycles (30.4 % on 9fea9cf with the first ring).
   * - W2
     - With doubled wire loads at ss the gain and noise benches stopped, because the charge run placed its edges 4 to 6 ps late and its levels never reached the detector's null (about -13.6 ps).
     - major
     - A charge run whose first pass misses its null by more than 2 ps, or has no settled point on one side of it, is run once more around the null found, with each edge aimed off by its own miss. The noise bench's levels reach -21 ps (Charge runs miss the null with doubled wire loads).
     - With doubled loads at ss the second pass lands within 0.3 ps, and the gain bench gives 7.41 to 8.37 MHz and 57.6°, the noise bench 18.27 ps (``make -j 3 wire-loads`` on 9fea9cf, model on the schematic's runs). At nominal loads no second pass runs, and the gain figures are unchanged. ``tests/test_charge.py`` places runs 4 to 6 ps late round a -14.3 ps null.
   * - W3
     - Band 31's high end is lowest at ss with doubled loads, 5.037 GHz, 4.9 % above 4.8 GHz (5.084 GHz and 5.9 % nominal). An extracted ring runs at 0.45 to 0.8 of its schematic, so the range would miss on a layout.
     - serious
     - Not fixed. The band plan needs margin at its top for extraction, for example a smaller bank unit or a lighter starve at the top codes.
     - ``osc`` bench in ``make -j 3 wire-loads`` on 9fea9cf, schematic, and the arithmetic in Doubled wire loads. The case stands in the pending list (``band_plan_extraction``).

Logic layout, bring-up library and output buffer
------------------------------------------------

The flow bench (``signoff sim signoff/chobrel.toml flow``, Logic flow in ``doc/``) places and routes ``chobrel_ctrl`` with the stock OpenROAD flow of the ASAP7 platform, and the buffer bench (``signoff sim signoff/chobrel.toml buffer``) runs the output buffer under mismatch. L rows come from the first and B rows from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The gated counter missed setup on the 0.45 ns ``count_clk`` by 290 ps at the slow Liberty, because its 12-bit increment mapped to a chain of half adders.
     - major
     - The counter counts in three 4-bit digits, each with a flag that is set while the digit is all ones, so no carry runs through more than one digit in a period (Gated counter too slow for count_clk).
     - The flow bench gives 0.060 ns of setup slack at the slow corner and 0.028 ns of hold slack at the fast one, with no route violation (layout, tree of eab65ec). A random comparison of the old and new counters in Icarus over 26,155 cycles found no difference, and the logic bench still has no failure.
   * - L2
     - The flow bench takes 15.6 CPU minutes against the plan's 5, and its fault reruns it, so the whole sign-off passes its 160 CPU minutes.
     - major
     - Not fixed (Flow bench over its CPU budget). The detailed router needs about 3 CPU minutes a pass over the 566 flip-flops with asynchronous reset and their tie cells, and neither a lower density nor fewer routing layers shortened the passes.
     - ``cpu_minutes`` of the flow bench in every sign-off. The case stands in the pending list (``flow_cpu``).
   * - L3
     - The planted floorplan fault, the core utilisation set past what routes, is not caught by ``logic_routing``: at 82 % the detailed router clears its violations in five passes and only setup fails, at 83 % it also converges, and from 84 % the flow stops in placement, which is no catch.
     - major
     - Not fixed. The stock router repairs what a dense floorplan leaves up to the utilisation at which placement fails, so utilisation alone gives no routing violation on this block (Logic flow, section Floorplan fault).
     - Runs of the flow bench on patched copies at 82, 83, 84, 85 and 90 % (layout). The fault stays in the configuration, and the pending list holds it (``chobrel:faults:floorplan_utilisation``).
   * - B1
     - With the first-cut buffer the worst of ten mismatch seeds was 2.64 points from 50 % at tt against 2, because the ring's outputs slew at only about 15 mV/ps and the 2-fin input inverters turn their threshold offsets into edge time.
     - minor
     - Not fixed (Buffer duty cycle under mismatch). Input inverters of 10 fins, a first cross-coupled pair of 5 and a 36-fin output pfet gave 0.93, 1.14 and 1.15 points, but with that load on the ring the gain bench at ff and the loop bench at tt stopped at the bias's enable node in the whole sign-off of aa2ff4d, so the first cut is back.
     - The buffer bench gives 2.64, 2.59 and 2.60 points at tt, ss and ff with the first cut (schematic, tree of aa2ff4d with the cell restored). The row is the stretch row and gates nothing, and the pending list holds it (``duty_cycle_stretch``).
   * - B2
     - The buffer bench's seeds move the ring from 2.98 to 5.91 GHz at fixed codes at tt (nominal 4.38 GHz), mostly through the bias's 2-fin mirror devices. A seed like seed 4 cannot reach 4.2 GHz in any band at the mid preset, so band search and trim hold only at the nominal bias.
     - critical
     - Not fixed (Ring frequency under mismatch). Larger and longer devices in the bias and ring_control would narrow the spread, as they would the bias noise that sets the jitter, and the osc and gain benches would need seeds of their own to show it.
     - The buffer bench prints each seed's ring frequency (schematic, trees of 368fd54 and aa2ff4d). The case stands in the pending list (``ring_frequency_mismatch``).
