The locked loop run
===================

The ``loop`` bench runs the closed loop at one corner, every analog block as its schematic with wire loads. It starts the loop in lock with a 20 ps phase error, checks that the loop pulls the error out and holds lock, and compares the transistor response with the phase-domain model's response to the same start. ``chobrel/loop.py`` writes and runs its decks from the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so ``signoff`` runs it as a command bench at tt, ss and ff. Every figure comes from the schematic, except ``step_error_pct``, which compares the model with the schematic.

Set-up runs
-----------

The bench first finds its own codes and control voltage for N = 14 with the logic's rules in ``chobrel.counting``, as the start-up sequence would.

1. Band search. The ring with its bias and its real loads (sampler, pulser, divider, prescaler, output buffer) runs through a list of (band, vctrl) segments in one run (``Bench.ring_segments``). The first run measures bands 16, 8 and 24 at the mid preset, which the first two decisions of the search always need. The bench then predicts the band from these frequencies and runs the other bands that the search counts on its way there, with 1.5 ns to settle and 1.5 ns to measure after each band step. The fixed lines are held where a long run leaves them (``charge.settled_lines`` on band 16 at the mid preset, as in the charge run below), so the first segment starts 4 ns after the enable, where the ring already runs within about 1e-4 of its later period; with the lines left to recover from the enable's kick the ring was still up to 1.8e-3 off at 9.5 to 11 ns. Where the lines cannot be measured, the runs start at 9.5 ns as before. ``counting.search`` makes its decisions on integer counts at the worst window phase. Where it asks for a band that no run has measured, the bench runs the missing bands and searches again, at most three times.
2. Gain step. One run of the chosen band at the low and high presets (5/14 and 9/14 of vdd, 5 ns to settle after each step of vctrl, the lines held as in the search) gives the ring's frequencies there. Their counts of ``count_clk`` over 256 reference cycles (``counting.window_count`` with the window's first edge half a count period after it opens) set the trim, trim = round(T0 N / (count_high - count_low)), as in the logic and the model.
3. Oscillator gain and poles. A parabola through the three preset points gives a first lock voltage. One run holds vctrl 10 mV below it until 16 ns and then steps it to 10 mV above it through 200 Ω (``chobrel.ring_poles``). The ring's frequency over the last 1.5 ns before the step and before the end of the run gives Kvco at the lock voltage and a better guess, and the crossings after the step give the ring's two poles, as described below.
4. Control voltage. Pre-runs of the whole loop hold vctrl at a trial value by an initial condition, with the pumps idle because the reference stays low until 14 ns. The ring's frequency is fitted between 10.8 and 13.8 ns, after its enable at 0.1 ns. A secant search moves vctrl until the ring runs at 14 x 300 MHz within 50 ppm. The ring in the loop runs 130 to 210 ppm slower than in the ring's own deck at the same vctrl (tree of 9b3ca97), so two pre-runs are usual. The same step on the charge run's deck, which carries the top level's wire loads, put the first pre-run 114 ppm the other way at ff (a trial on 5624dbb, taken back), so the ring's own deck is kept.
5. Model parameters. ``filter_fit`` fits R, C1 and C2 of ``loop_filter`` from an .ac run, and ``charge`` measures the detector and pump's charge per reference cycle against timing error, Q(e), over -55 to +55 ps with the ring held at the lock voltage, together with its null, its slope and the delay td. The charge run uses trim 16, and the model scales its charges by trim / 16. Its deck places the bias, ring, pulser, sampler and pump as separate blocks, so it copies the top level's wire load onto each net between them (``bias_n``, ``bias_p``, ``out_p``, ``out_n``, ``tap``, ``sample``, ``sample_b``, ``gate``, ``gate_b``, ``hold_p`` and ``hold_n``) from the annotated top netlist. Without them the null lies about 1.5 ps late of the loop's lock point at ss. Two levels at -25 and -20 ps follow the others and add points to Q(e) where the loop overshoots. The slope, the first cycle's share and td come from the levels before them.
6. Phase. The last pre-run gives the ring's rising zero crossings of out_p - out_n before any pump has acted, the divider's edges, and the delays from the reference to the sampling instant and to ``ref_buf``. The first reference edge of the main run is placed so that the sample closes 20 ps ahead of a ring crossing (the ring is 20 ps late), choosing the crossing whose divided edge lies nearest the buffered reference. The pulser's delay moves by about 2 ps with the phase of the tap, so the first error lies within 3 ps of 20 ps, and the bench fails where it does not. The model starts from the measured first error, so no further run is spent on placing the edge.

The main run
------------

The main run repeats the last pre-run with the reference moved to that edge and runs for as many reference cycles as the model needs (``main_cycles``, from 80 to 160). The loop's zero lies some six times below its bandwidth, so the 20 ps step overshoots by about a fifth and comes back with the filter's R C1, some 35 cycles. At tt on the tree of 9b3ca97 the model settled to 2 % 87 cycles after the first edge and the whole transistor deck 94, so a run of 112 cycles ended 17 cycles after settling, short of the 20 that the spur and the agreement need, and the bench failed. The bench now runs the model from the first error and the pre-run's frequency offset before it chooses the form, and takes the fewest cycles from 80 after which the model's run holds 20 + 24 cycles past settling; the 24 stand for the whole deck's slower tail, since its ring still drifts by tens of ppm after the enable. An exponential fitted to the tail of that tt run left it 19, 20 and 23 cycles after settling at 120, 128 and 136 cycles. The cycles are printed as ``main_cycles`` and enter the projected cost. The two-run form's settling run takes the same rule with a margin of 4 (``settling_cycles``), since its behavioural ring follows the model's: at 127 cycles it settled at cycle 92 at tt and ss, where the model settles at 91. The helper pump is enabled and ``fired_clear`` is released 0.5 ns after the second reference edge, when the pfd has seen both inputs. The wide dead zone is selected throughout.

The timing error e is the nearest rising crossing of out_p - out_n minus the sampling instant (the falling edge of ``sample`` at vdd/2), so a late ring is positive. The loop settles to its own lock point, which lies about 10 ps early of the nominal crossing because the switch opens before the 50 % point of ``sample``. Settling is therefore judged on e minus its mean over the last ten cycles.

The ring's poles
----------------

The ring does not follow vctrl at once. Its starving lines carry the gates of the whole ring, so a step of vctrl reaches the ring's frequency through two poles, and the model carries Kvco / ((1 + s τ1)(1 + s τ2)) in place of Kvco. The poles are fitted to the excess phase of the ring after the step, not to its frequency cycle by cycle, which is far noisier. A line through the crossings from 11 ns to the step continues the steady ring, and each crossing after the step leads that line by

lead(t) = (Δf / f) [t - τ1 - τ2 + (τ1² e^(-t/τ1) - τ2² e^(-t/τ2)) / (τ1 - τ2)]

where t is the time from the step and Δf the final frequency step. Rising and falling crossings are each fitted against their own steady line, Δf is solved in closed form for each pair of poles, and the pair comes from least squares. τ1 is the faster pole. The fit refuses crossings that skip or double a period, a response that slows the ring, a record shorter than four times the slower pole, and a residual over 20 % of the lead that the lag τ1 + τ2 gives, or that a ring period gives where the lag is shorter, since crossings a period apart cannot resolve poles of a few tens of picoseconds. Nearly equal poles and a single pole (τ1 near zero) are fitted too. The gain bench runs the same step, 10 mV up from the lock voltage of N = 14, and prints the poles with the share of the step at 1, 2 and 4 ns.

The model
---------

The model's loop (``chobrel.model.LoopParameters``) is built from this bench's own runs at the corner: Kvco of the chosen band at its lock voltage and the ring's two poles from the step run, Q(e) with its slope and td from the charge run, R, C1 and C2 from the .ac fit, the trim and N. Its discrete step (``model.sampled_loop``) propagates the filter and the ring's poles exactly over each cycle. It starts from the transistor run's first error, with both filter nodes and the ring offset by the pre-run's frequency error over Kvco, and gives the error at each reference edge. The agreement is

``step_error_pct`` = 100 x rms(e_transistor - e_model) / rms(e_model - e_final)

over the cycles from the first sample until 20 cycles after the transistor error has settled to 2 %, where e_final is the error the model settles to. A model with half the loop gain reads over 20 % against a full-gain response (``tests/test_loop.py``), and a longer run after settling does not lower the figure.

The bench writes ``edge_errors.txt`` in its run folder, with each sampling instant, the transistor error and the model's error. It also writes ``cycle_charges.txt``, with the charge that each cycle of the main (or settling) run moved into the loop filter, read from vctrl and the C1 node at successive samples with the fitted C1 and C2, beside Q(e) at the cycle's error and the run's trim. ``lock_charge_offset_fc`` is their mean difference over the last ten cycles, which reads near zero where the charge run's null is the loop's lock point. The model does not use these charges. ``make loop-tt`` runs the bench at tt and draws ``doc/plots/lock_tt.png`` from that file and the main run's control voltage.

Run time and the two-run form
-----------------------------

The specification allows the whole deck 30 CPU minutes a corner, and above that its two-run form serves. The bench counts what each run costs as Newton iterations times the transistors that the deck places, from ngspice's own account, because CPU time on a shared machine varies by a factor of two for the same run. One device evaluation is taken as 5.655 us of CPU, which the main run of the schematic loop at tt (474 transistors, 373,722 iterations) took in 1002 s. Before the main run, the bench projects the corner's whole cost from the counts spent so far and a main run at 1.1 times the last pre-run's iterations per nanosecond. The two-run form's runs take their own pre-runs' rate within a few per cent (1.022 to 1.026 times for the settling run and 1.002 to 1.005 for the transistor run, loop bench on 5624dbb with the run sizing of 5d8a939 at one margin), so its projection carries 1.05. At the end the bench holds the corner's own count to the same 30 minutes, and fails where it is over.

Every ngspice run has one thread, trapezoidal integration, the KLU solver and a largest step of 1/50 of the ring period at 4.2 GHz (4.76 ps). Below 0 °C the largest step is 3 ps, since the kit's models lose convergence with longer steps. At ff (-40 °C) the whole deck therefore projects over 30 minutes, and the bench takes the two-run form:

1. The settling run. The top level is written again with ``vco_behavioural``, ``divider_behavioural`` and ``prescaler_behavioural`` from ``benches/behavioural/blocks.spice`` in place of the oscillator, divider and prescaler, and every other block stays transistors. The behavioural ring is fitted to the last transistor pre-run at the corner: it runs at the pre-run's frequency at the lock voltage with the measured Kvco, its differential output has the measured slope at the crossing (Kpd) and peak, and its tap leads the crossing by the measured share of a period. Its frequency follows vctrl through the two poles of the step run, so that the settling run and the model see the same ring. The divider and prescaler models count the tap's edges, and the divider's output edge is shaped to the transistor divider's 20 to 80 % time in the same pre-run, so that the pfd's kit flip-flops see the slew of the block that the model replaces. The run has its own pre-run for the edge placement and then runs ``settling_cycles`` reference cycles from a 20 ps error, like the main run.
2. The transistor run. The whole transistor deck starts at the lock voltage with the sample 5 ps late of the lock point that Q(e) gives and runs ten reference cycles. It stops 2.6 ns after the eleventh sample, so that the gate of that sample has closed. Each cycle must hold exactly 14 ring cycles, the first gate must raise vctrl, and the error must end closer to the lock point than it started.

In this form ``locked_cycles`` and ``step_error_pct`` come from the settling run, and ``locked_cycles`` reads 0 where the transistor run misses its count or the sign of its correction. ``power_mw`` comes from the last eight reference periods of the transistor run. The settling run's spur and power are printed as ``settling_spur_dbc`` and ``settling_power_mw``.

The spur is read only over whole reference periods after the run has settled, because a ring that is still settling leaks into the sideband bins. A frequency offset Δf puts about 20 log10(Δf / 300 MHz) into them whatever the window's length, so a drift of 0.5 ps a cycle at 4.2 GHz already reads about -54 dBc. The settled instant is the first sample from which the error stays within 2 % of its first offset from the final error. The main run always holds the 16 settled periods, since the bench fails with fewer than 20 cycles after settling. The ten cycles of the transistor run, started 5 ps from the lock point, are still settling at their end and usually hold no settled period. The bench then says so, prints ``transistor_spur_periods``, and takes ``spur_dbc`` from the settling run's 16 settled periods, whose pump, sampler and filter are transistors and whose ring is behavioural. Where the transistor run holds two or more settled periods (at most eight), ``spur_dbc`` comes from them. The behavioural blocks cost as much as 48 transistors a Newton iteration, which the bench adds to its count, and it stops the corner where the two-run form projects over 30 minutes too.

``make loop-ff-whole`` runs the whole transistor deck at ff outside CI, by setting ``CHOBREL_LOOP_FORM=whole``, so that you can compare it with the two-run form.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked_cycles``
     - final consecutive reference cycles that each hold exactly 14 ring cycles with abs(e) within 10 % of a ring period
   * - ``settle_ns``
     - time from the first sample until the error stays within 2 % of its initial step; the bench fails if fewer than 20 cycles follow
   * - ``spur_dbc``
     - larger sideband at +/-300 MHz on ``clk_out`` (50 fF), by FFT over the last 16 reference periods after settling; in the two-run form over the transistor run's settled periods, or the settling run's where the transistor run has fewer than two
   * - ``spur_periods``, ``transistor_spur_periods``
     - whole reference periods of the spur's window in the main or settling run, and settled periods of the transistor run
   * - ``tau1_ns``, ``tau2_ns``, ``pole_fit_residual_ps``
     - the ring's faster and slower pole from the step run, and the rms residual of the fit in crossing time
   * - ``power_mw``
     - supply power of every analog block over the same periods
   * - ``step_error_pct``
     - the model's agreement with the transistor (or settling) run, defined above
   * - ``fired_events``
     - qualified helper pulses after ``fired_clear`` is released
   * - ``trim``, ``gain_count_low``, ``gain_count_high``
     - the gain step's counts and the trim they give
   * - ``kvco_ghz_per_v``, ``charge_slope_fc_per_ps``, ``charge_null_ps``, ``delay_ns``, ``filter_r_kohm``, ``filter_c1_pf``, ``filter_c2_pf``
     - the model's parameters, the slope at the trim of the run
   * - ``transistor_cycles_at_ratio``, ``transistor_correction_sign``
     - two-run form only: cycles of the transistor run that hold 14 ring cycles, and +1 where its correction has the right sign
   * - ``lock_charge_offset_fc``
     - charge moved into the filter less Q(e) at the same error, mean of the last ten cycles
   * - ``projected_cpu_minutes``
     - the corner's whole CPU time in the whole-deck form, projected from device evaluations before the main run
   * - ``counted_cpu_minutes``
     - the corner's device evaluations at the end, in CPU minutes
   * - ``cpu_minutes``
     - CPU time of every ngspice run of the corner

Results
-------

With the charge run's deck carrying the top level's wire loads and Q(e) filled between -30 and -15 ps, ``signoff sim signoff/chobrel.toml loop --corner ss`` ran on the tree of commit be3caf4. It locked for 111 cycles, with a spur of -79.8 dBc over 16 settled periods, 2.33 mW and ``step_error_pct`` 18.1 %, under the specification's 20 %. Q(e)'s null read -14.66 ps and the run ended at -15.39 ps, both loop and model still moving, and ``lock_charge_offset_fc`` read -0.001 fC. It took 21.4 counted and 16.6 measured CPU minutes. tt and ff were not rerun, and the rows below at those corners come from the charge run without the wire loads.

With the ring's poles in the model and the spur read over settled periods, ``signoff sim signoff/chobrel.toml loop`` ran at ss and ff on the tree of commit 7314736. tt was not rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - ``locked_cycles``
     - ``spur_dbc``
     - ``power_mw``
     - ``step_error_pct``
     - ``tau1_ns``, ``tau2_ns``
     - CPU minutes, counted and measured
   * - ss
     - whole deck
     - 111
     - -79.8 (16 settled periods)
     - 2.33
     - 25.6, over the specification's 20
     - 0.166, 1.283
     - 21.0 and 16.1
   * - ff
     - two runs
     - 111 (settling run), with 10 of 10 transistor cycles at 14 and a correction of the right sign
     - -69.5 (settling run, 16 settled periods)
     - 4.62 (transistor run)
     - 14.9 (settling run)
     - 0.133, 0.665
     - 26.0 and 18.5

At ss the poles take the figure from 27.5 % to 25.6 % on the same run, and the rest is mostly a 2.2 ps offset of the lock point (Model and transistors apart at the slow corner). At ff the transistor run starts 5.6 ps late of the lock point and ends 1.7 ps late, so it holds no settled reference period, and ``spur_dbc`` comes from the settling run. The settling run's behavioural ring carries the poles of the step run, and it settles 0.76 ps early of the model's null (-6.65 against -5.89 ps).

The rows below come from earlier runs, before the model carried the ring's poles. Each comes from ``signoff sim signoff/chobrel.toml loop`` at the corner named, on the schematic (``step_error_pct`` compares the model with the schematic). The tt and ss rows ran together with ``--corner tt,ss``. Counted CPU minutes are device evaluations at 5.655 us each, and measured ones are ngspice's own CPU time on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - ``locked_cycles``
     - ``spur_dbc``
     - ``power_mw``
     - ``step_error_pct``
     - CPU minutes, counted and measured
   * - tt
     - whole deck
     - 111
     - -69.8
     - 3.20
     - 17.3
     - 22.1 and 20.5
   * - ss
     - whole deck
     - 111
     - -79.8
     - 2.33
     - 27.4, over the specification's 20
     - 20.9 and 19.6
   * - ff
     - two runs
     - 111 (settling run), with 10 of 10 transistor cycles at 14 and a correction of the right sign
     - -53.9 (transistor run)
     - 4.62 (transistor run)
     - 15.1 (settling run)
     - 26.1 and 20.6

At ff the whole deck projects 33.4 CPU minutes, and the two-run form 27.6. The ff settling run's spur and power are -69.9 dBc and 0.24 mW, the latter without the behavioural ring, which draws nothing from vdd. The -53.9 dBc of the transistor run came from a window that held its start, where the ring was still settling. ``make loop-ff-whole`` ran the whole deck at ff for comparison. It locked for 111 cycles, with a spur of -82.8 dBc, 4.62 mW and ``step_error_pct`` 19.3 %, in 32.3 counted and 30.5 measured CPU minutes. The settling run agreed better with the model (15.1 %) because its behavioural ring, like the model's, then followed vctrl at once with the static Kvco.

At tt and ss the transistor loop falls more slowly than the model at first and overshoots further (to -17.7 ps against -14.9 ps at tt, and -23.4 ps against -18.7 ps at ss). At ss it also settles to -15.4 ps, 2.2 ps early of the model's lock point. ``doc/plots/lock_tt.png`` shows the tt run with the model.
