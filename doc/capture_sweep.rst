The capture sweep
=================

At capture the logic turns the sampler's pump on and switches the pfd from its narrow dead zone to the wide one. The helper has left the divided edge somewhere inside the narrow zone, and the sampler then pulls the ring to its nearest lock point, which can lie up to half a ring period away. The wide zone is wider than the narrow zone plus half the slowest ring period, so the divided edge must stay inside it and no qualified helper pulse may follow capture. The capture sweep checks this on the schematic at tt, as case R3 of the design review asks. The model's own test of the same case (``test_capture_stays_inside_the_wide_zone``) covers N = 12 and 16 with 16 lock points.

Running the sweep
-----------------

Run ``make capture-tt``, which runs ``signoff sim signoff/capture.toml capture --corner tt`` outside CI. ``signoff/capture.toml`` includes the locked limits for their corners and lists the same library as the sign-off configuration. It holds no row of its own, so use it with ``signoff sim`` only. The bench prints its figures, and it exits 1 when any qualified pulse follows capture or when a run cannot be measured. Its decks, logs and raw files are in ``build/signoff/capture.sim.capture/spec/capture/tt``.

The deck
--------

``chobrel/capture.py`` reuses the loop bench's set-up at N = 14: band search, gain step and trim, Kvco, and the lock voltage from pre-runs of the whole loop. The pre-runs keep the sampler's pump off, as it is during pull-in, so the ring runs at the frequency it has just before capture. The gain bench's zone run then gives the narrow and wide zones of the pfd.

In the top level the delays of the pulser and the divider fix where the sampler's lock point lies against the divided edge, so one reference cannot place both the divided edge and the lock point. The bench therefore writes a capture top in which the pfd takes its own copy of the reference through 200 Ohm, shifted against the sampler's reference. The shift stands for the spread of those delays over process, ratio and band. A second pfd on a second copy watches the minus start. It sees the same divided clock, and its outputs drive only loads (1 fF on up and dn as in the pfd bench, their wire loads, and the logic's input on ``fired``). Only the plus pfd drives fll_pump. The pass condition is that neither pfd fires, and a run in which neither fires is also the run that a loop with the minus pfd as its helper would give, so one run covers both starts.

Each run follows the timeline below, with T the reference period.

.. list-table::
   :header-rows: 1

   * - Time after the first reference edge
     - Event
   * - 0
     - first reference edge, with each pfd's copy at its own shift, the wide zone, both pumps off and ``fired_clear`` high
   * - T/2
     - narrow zone
   * - 2T + 0.5 ns
     - helper pump on, ``fired_clear`` released
   * - 2T + 1.5 ns
     - capture: sampler pump on, wide zone
   * - capture + 30T (100 ns)
     - end of the run

The zone is kept wide until both pfds have seen their first reference edge, because two pfds left in the narrow zone while they leave their start-up state stopped the run (Capture run aborted with two pfds in the narrow zone at start-up). Two edge pairs still pass in the narrow zone before capture.

The last pre-run places each run. The first reference edge puts the first sample at the chosen timing error, and each copy's shift puts the divided edge at +(narrow_up - 20 ps) or -(narrow_dn - 20 ps) from its pfd's reference, both measured at vdd/2. The bench checks both offsets at the last reference edge before capture and fails where either is more than 3 ps off. The timing error at capture is swept over one ring period at three points, -T_ring/3, 0 and +T_ring/3 from the ring's crossing (-79.4, 0 and +79.4 ps at N = 14). The sampler locks about 13 ps early of the crossing, so the divided edge's lock point lies about 67 ps later than its start, 13 ps earlier and 92 ps earlier. A run costs 6.3 to 6.8 CPU minutes, so three points keep the sweep under 25 CPU minutes.

Figures
-------

Each point k prints its figures as ``pointk_NAME``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``start_error_ps``
     - timing error e at the first sample after capture (ring crossing less sampling instant, ring late positive)
   * - ``final_error_ps``
     - mean of e over the last five samples
   * - ``lock_point_ps``
     - ``final_error_ps`` less ``start_error_ps``, which is also how far the divided edge has moved
   * - ``slips``
     - reference cycles after capture that hold other than 14 ring cycles
   * - ``locked_cycles``
     - final cycles with 14 ring cycles and abs(e) within 10 % of a ring period
   * - ``plus_start_ps``, ``minus_start_ps``
     - divided edge less the pfd's reference at the last reference edge before capture
   * - ``plus_furthest_ps``, ``minus_furthest_ps``
     - the offset furthest from zero at the reference edges after capture
   * - ``plus_pulses``, ``minus_pulses``
     - rising edges of the pfd's up and dn after capture, each a qualified pulse
   * - ``plus_fired``, ``minus_fired``
     - rising edges of the pfd's ``fired`` after capture
   * - ``qualified_pulses_worst``
     - the most qualified pulses of any point and start
   * - ``cpu_minutes``
     - CPU time of every ngspice run of the sweep

Results
-------

The figures below come from the schematic, in one run of ``make capture-tt`` at tt (0.70 V, 25 °C), which took 23.2 CPU minutes in all. Its set-up chose band 19 and trim 16, and the lock voltage was 0.3671 V. The zone run gave a narrow zone of 62.8 ps (up) and 64.8 ps (dn) and a wide zone of 508.5 and 507.9 ps, so the plus pfd was to start at +42.8 ps and the minus pfd at -44.8 ps.

.. list-table::
   :header-rows: 1

   * - Point
     - 0
     - 1
     - 2
   * - timing error at capture
     - -80.7 ps
     - +0.2 ps
     - +76.9 ps
   * - timing error over the last five samples
     - -26.7 ps
     - -12.9 ps
     - +15.9 ps
   * - divided edge moved by
     - +54.0 ps
     - -13.2 ps
     - -60.9 ps
   * - cycle slips
     - 0
     - 0
     - 0
   * - plus pfd: start, furthest offset
     - +41.8 ps, +100.7 ps
     - +42.4 ps, +42.2 ps
     - +42.5 ps, +42.2 ps
   * - plus pfd: qualified pulses, ``fired`` edges
     - 0, 0
     - 0, 0
     - 0, 0
   * - minus pfd: start, furthest offset
     - -45.8 ps, -46.3 ps
     - -45.2 ps, -58.3 ps
     - -45.1 ps, -110.5 ps
   * - minus pfd: qualified pulses, ``fired`` edges
     - 0, 0
     - 0, 0
     - 0, 0
   * - CPU of the run
     - 6.46 min
     - 6.32 min
     - 6.80 min

No qualified helper pulse followed capture at any point or start (``qualified_pulses_worst`` = 0), and no cycle slipped. The furthest offset of either pfd was 110.5 ps, against a wide zone of 508 ps.

Only point 1, which starts next to its lock point, settled within the 100 ns (29 locked cycles at the end). The captures from a third of a ring period had covered about 80 % and 68 % of their way when the runs ended, with the error still falling by 2 to 3 ps a cycle. The pump's compression makes the large-signal pull slow, but in all three runs the error never moved away from the lock point by more than 0.3 ps in a cycle. If the point 0 and point 2 captures end at point 1's -12.9 ps, by arithmetic on the figures above rather than by simulation, the divided edge ends at +109.6 and +22.0 ps from the plus and minus references for point 0, and at -47.3 and -134.8 ps for point 2. Each is inside the wide zone by more than 370 ps.

Limits of the sweep
-------------------

The sweep runs at tt and N = 14 only, where a ring period is 238 ps. The design review's failing case is N = 12, whose 278 ps period moves a lock point up to 20 ps further, which the model's test covers. Each pfd is driven by its copy of the reference through 200 Ohm, as in the pfd bench, and not by ``ref_buf``, so ``ref_buf`` in the capture top lacks the pfd's clock pin as a load. The helper pump is enabled 1 ns before capture, so its enable kick (``fll_enable_kick`` in the pending list) adds to the capture. The ring starts at the lock frequency within 50 ppm, and no drift of the kind that the model's capture slip case (``capture_slip``) describes is applied.
