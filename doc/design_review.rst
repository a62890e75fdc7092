Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification and the plan. Each finding below gives the failing case they worked, its severity, the fix now in the plan or the design, and the test or run that covers it. A later reading of the plan and the specification added cases C1 to C4. Where a test is not built yet, the row says so, and the item is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Kvco from two counts of divided cycles over 128 reference cycles reads 2.67 counts at N = 16 and 0.5 GHz/V, so the trimmed gain is x1.33 or x0.67 and the bandwidth 10.6 or 5.5 MHz. The untrimmed gate moves it further and Kpd is never measured.
     - serious
     - The prescaler counts the ring divided by 4 over 256 cycles at each preset (at least 21 counts). The pump gate lasts k = 4 ring periods, so D = k/N is exact. Presets and control range are fractions of vdd.
     - The gate length is measured on ref_pulser by the ``pulser`` bench at every corner. The gain bench (bandwidth and phase margin with each count at its worst, and kpd) is not built yet.
   * - R2
     - One divided count is 0.78 % against a 2.5 % band step, so lock lands at 9.4 % or 90.6 % of the control range at tt and outside it at ss and ff.
     - serious
     - Counts of the ring divided by 4, a final choice between neighbours over 256 cycles, a ratiometric control range, bands that tune at least 6 % with steps of at most 0.6 of the smallest range.
     - The ``vco_bands`` bench measures band 0 and band 31 at the ends of the control range. The osc bench (all 32 bands, overlap, the search with integer counts) is not built yet.
   * - R3
     - A single dead zone lets the helper park up to 200 ps off, where the sampler pulls toward the next lock point and the two pumps fight.
     - serious
     - A two-level dead zone: narrow (40 to 100 ps) during pull-in, wide (300 to 800 ps) after capture.
     - The ``pfd`` bench measures both zones at every corner. The loop run holds the helper in its wide zone with the helper pump enabled and counts qualified pulses after the start: none at tt and ss in the CI run of the schematic loop while the error swings from +20 ps to -17 ps and settles, so the helper stays silent and does not fight the sampler. The capture sweep over one ring period is not built yet.
   * - R4
     - With the helper holding the divided edge, every window counts 32 +/- 1 whatever the sampler does, so a dead sampler still asserts lock.
     - major
     - The pfd's qualifier sets a sticky ``fired`` flag, and lock needs it clear.
     - The ``pfd`` bench sets and clears ``fired``. The loop run reports ``fired_events`` after the start, 0 at tt and ss in the CI run of the schematic loop, so in a good lock the flag stays clear and lock can require it. The logic bench cases (sampler gain at zero, sampler slip after lock) are not built yet.
   * - R5
     - 40 °C at 300 ppm/°C uses the control range from a lock at 10 %, and a constant-gm current with an ideal resistor drifts about 2200 ppm/°C.
     - major
     - A CTAT share in ring_control, a drift measurement on the osc bench, and ramps sized from it.
     - Not built yet: the osc bench's drift figure and the ramp cases of the bring-up library.
   * - R6
     - The model's R, C1 and C2 were typed in, so a planted filter fault could not move a model row.
     - major
     - The gain bench fits R, C1 and C2 from an .ac run of loop_filter at each corner.
     - The ``filter`` bench fits the filter from an .ac run at every corner. The gain bench and the fault are not built yet.
   * - R7
     - A loop deck of about 450 devices over 0.45 us needs under 3 ms a point to finish in 25 minutes, and faults rerun long benches.
     - major
     - Separate osc, gain, noise and loop benches, settling judged at 2 %, the CPU time printed by the loop bench, and the two-run form where a corner needs more than 25 minutes.
     - The loop bench counts device evaluations, projects the corner's CPU time from them before the main run (``projected_cpu_minutes``) and stops a corner projected over 30 minutes. It also prints the measured ``cpu_seconds_per_ns`` and ``cpu_minutes``. The whole schematic deck of 474 transistors counted 21.9 CPU minutes at tt and 20.2 at ss in CI, within the plan's 25 minutes. At ff the 3 ps step below 0 °C projects 32.6 minutes in CI, so the bench stops there in CI, and the two-run form that would serve is not built yet.
   * - minor
     - The first-cut filter gave 9.1 MHz, a ring at -85 dBc/Hz gave 1.8 ps, and a 2.2 fF hold capacitor gives 1.58 mV of kT/C noise at 125 °C.
     - minor
     - The filter now gives 8.1 MHz with 58° including the 1 ns sampling delay, the ring budget is -88 dBc/Hz, and the hold capacitors are at least 2.5 fF.
     - The ``filter`` bench checks R, C1 and C2. The hold capacitors are 2.5 fF or more in the sampler schematic. The noise bench is not built yet.
   * - C1
     - Four inverting stages give positive common-mode feedback, so the ring can rest at 0/0, 1/1 around the loop when ``en`` rises, and every count is then 0.
     - serious
     - While ``en`` is low a pmos in every ring_stage pulls out_p high and the keepers hold out_n low, so the ring always starts from a differential state.
     - The ``vco_start`` bench raises ``en`` with no initial condition at every corner and checks that the ring settles within 64 reference cycles.
   * - C2
     - ``step_error_pct`` divides the rms difference by the initial step, so a long run hides a loop gain that is off by two (12 % for a 67 % error).
     - major
     - The model comparison also prints the rms difference over the rms of the model's own response, which reads about 67 % in that case.
     - ``chobrel.lock.step_error_vs_response_pct`` and its test. The model and the comparison run are not built yet.
   * - C3
     - Pull-in and capture have no time-out, so a reference that misses edges at handover leaves the sequencer waiting with lock and ``search_failed`` both low.
     - major
     - Pull-in and capture time out, or end on ``fired``, into a new search, and a fixed number of failed attempts sets ``start_failed``.
     - Not built yet: the sequencer and its logic bench cases.
   * - C4
     - The search counts only at the middle preset, so a target inside band 0's range but below its middle is refused with ``search_failed``.
     - major
     - The search always takes the nearest band, and ``search_failed`` is set only when the target count lies more than two counts outside the gain step's counts at the low and high presets. The osc bench uses the same rule.
     - Not built yet: the logic and the osc bench.
