The locked loop run
===================

The ``loop`` bench runs the whole transistor loop, every analog block as its schematic with wire loads, at one corner. It starts the loop in lock with a phase error and checks that the loop pulls the error out and holds lock. ``chobrel/loop.py`` writes and runs its decks from the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so ``signoff`` runs it as a command bench at tt, ss and ff.

Set-up runs
-----------

The bench first finds its own preset codes and control voltage for N = 14, as the logic's start-up sequence would.

1. Band search. Runs of 11 ns of the bias, the oscillator and its real loads (sampler, pulser, divider, prescaler, output buffer) search the five band bits at vctrl = vdd/2, measuring the ring over the last 2 ns. The nearer of the two bands around the boundary is kept.
2. Gain step. Two more runs of the chosen band at the outer presets, 5/14 and 9/14 of vdd, give the oscillator gain Kvco between them and a first guess of the lock voltage.
3. Trim. The pump trim follows the gain step's rule, trim = round(16 x 1.41 GHz/V / Kvco), where 1.41 GHz/V is the ring's gain at tt.
4. Control voltage. Pre-runs of the whole loop hold vctrl at a trial value by an initial condition, with the pumps idle because the reference stays low until 14 ns. The ring's frequency is fitted between 10.8 and 13.8 ns, after its enable at 0.1 ns. A secant search moves vctrl until the ring runs at 14 x 300 MHz within 50 ppm.
5. Phase. The last pre-run gives the ring's rising zero crossings of out_p - out_n before any pump has acted, the divider's edges, and the delays from the reference to the sampling instant and to ``ref_buf``. The first reference edge of the main run is placed so that the sample closes 20 ps ahead of a ring crossing (the ring is 20 ps late), choosing the crossing whose divided edge lies nearest the buffered reference. Short runs up to the first sample then move the edge until the first error is within 0.2 ps of 20 ps.

Run time
--------

The specification allows the whole deck 30 CPU minutes a corner, and above that its two-run form serves. The bench counts what each run costs as Newton iterations times the transistors that the deck places, from ngspice's own account, because CPU time on a shared machine varies by a factor of two for the same run. One device evaluation is taken as 5.655 us of CPU, which the main run of the schematic loop at tt (474 transistors, 373,722 iterations, run by ``signoff sim`` with KLU outside CI) took in 1002 s. Before the main run, the bench projects the corner's whole cost from the counts spent so far, two edge checks and a main run at 1.1 times the last pre-run's iterations per nanosecond (the main runs took 6 to 9 % more than their quiet pre-runs at all three corners). Where the projection exceeds 30 minutes, the bench stops with a failure that names it, since the two-run form is not built yet. The bench also prints the measured CPU time (``cpu_seconds_per_ns`` from the last pre-run, ``cpu_minutes`` for the corner) for the record.

Every ngspice run has one thread, trapezoidal integration, the KLU solver and a largest step of 1/50 of the ring period at 4.2 GHz (4.8 ps). Below 0 °C the largest step is 3 ps, since the kit's models lose convergence on the divider's fastest edges with longer steps.

The main run
------------

The main run repeats the last pre-run with the reference moved to that edge and runs for 112 reference cycles. The helper pump is enabled and ``fired_clear`` is released 0.5 ns after the second reference edge, when the pfd has seen both inputs. The wide dead zone is selected throughout.

The timing error e is the nearest rising crossing of out_p - out_n minus the sampling instant (the falling edge of ``sample`` at vdd/2), so a late ring is positive. The loop settles to its own lock point, which lies a few picoseconds from the nominal crossing because the switch opens before the 50 % point of ``sample`` and the pump has an offset current. Settling is therefore judged on e minus its mean over the last ten cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked_cycles``
     - final consecutive reference cycles that each hold exactly 14 ring cycles with abs(e) within 10 % of a ring period
   * - ``settle_ns``
     - time from the first sample until the error stays within 2 % of its initial step; the bench fails if fewer than 20 cycles follow
   * - ``spur_dbc``
     - larger sideband at +/-300 MHz on ``clk_out`` (50 fF), by FFT over the last 16 reference periods
   * - ``power_mw``
     - supply power of every analog block over the same 16 periods
   * - ``fired_events``
     - qualified helper pulses after ``fired_clear`` is released
   * - ``cpu_seconds_per_ns``
     - transient CPU time of the last pre-run per simulated ns, printed before the main run starts
   * - ``projected_cpu_minutes``
     - the corner's whole CPU time projected from device evaluations before the main run
   * - ``counted_cpu_minutes``
     - the corner's device evaluations at the end, in CPU minutes
   * - ``cpu_minutes``
     - CPU time of every ngspice run of the corner

The bench also writes ``edge_errors.txt`` (each sampling instant and its error) in its run folder. ``make loop-tt`` runs the bench at tt and draws ``doc/plots/lock_tt.png`` from that file and the main run's control voltage.
