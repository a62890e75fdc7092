Model and transistors apart at the slow corner
==============================================

The loop bench at ss gave ``step_error_pct`` 25.6 %, over the specification's 20 %, while the loop locked for 111 cycles. It gave 27.4 % before the model carried the ring's poles. With the charge run fixed as below, the same bench reads 18.1 %.

The ring follows a vctrl step through two poles, because its starving lines carry the gates of the whole ring. The loop bench's own step of 20 mV around the lock voltage at ss (band 26) fits 0.166 and 1.283 ns, and the gain bench's step of 10 mV up from 0.3851 V fits 0.158 and 1.288 ns, with 47.6 % of the step at 1 ns, 75.9 % at 2 ns and 94.9 % at 4 ns. The static Kvco is reached, so there is no loss of gain at loop frequencies. An earlier least-squares fit of frequency against vctrl over each cycle of the main run had read 0.83 of the static Kvco, because vctrl's ripple within the cycle entered that fit. The model carries Kvco / ((1 + s τ1)(1 + s τ2)), and no scaling of Kvco. Replayed on the same transistor run, the model read 27.5 % without the poles and 25.6 % with them.

Cause
-----

Most of the rest was a static offset of the lock point. The transistor loop ended at -15.4 ps, and the model settled to the null of Q(e) at -13.2 ps. With that difference taken out of every cycle the figure read 17.5 %.

The charge run that gives Q(e) placed the bias, ring, pulser, sampler and pump as separate blocks. The loop places them inside the top level, whose netlist carries one wire load on each net between the blocks (``out_p``, ``out_n``, ``tap``, ``sample``, ``sample_b``, ``gate``, ``gate_b``, ``hold_p``, ``hold_n``, ``bias_n``, ``bias_p`` and ``vctrl``). The charge run therefore measured blocks that were lighter than those in the loop. The same charge deck at ss with those loads added moves the null from -13.2 to about -15 ps.

What the offset was not:

- The trim. Q(e) is measured at trim 16 and scaled by trim / 16, while the loop at ss runs at trim 24. A charge run at trim 24 put the null at -13.09 ps and the slope at 0.0581 fC/ps, against -13.19 ps and 0.0576 fC/ps scaled.
- A DC current into vctrl. With the reference idle and the helper off, vctrl moves by 1.3 uV from 5 to 13 ns in the last pre-run, a few picoamperes.
- The helper. With the sampler pump disabled, eight cycles of the loop deck give the same vctrl to 0.01 uV with the helper pump on and off. With the helper's pfd and pump added to the charge deck and the helper pumping about 25 fC a cycle into its own source, the sampler pump's charges still lie on the same Q(e).
- The load at the pump's output. With the loop filter in place of the ideal source on the pump's output, each of the 15 cycles of the charge run moves the same charge to 0.001 fC.
- The ring's control input. A source holding only the ring's control input takes less than 0.001 fC a cycle.
- The charge that the pump moves with its input at zero. With the pump disabled, the charge deck's ideal source takes 0.1 to 0.4 fC a cycle, as the loop's filter does, so that charge was in Q(e) all along.

Fix
---

The charge deck copies the top level's wire load onto each of its nets between the blocks, read from the annotated top netlist, and fails where one is missing or a line cannot be read. Levels of -25 and -20 ps follow the others and fill Q(e) between -30 and -15 ps, where the loop overshoots. The slope, the first cycle's share and td come from the levels before them, so that bandwidth and phase margin are not judged on compressed points.

The loop bench now also writes, for each cycle of its main run, the charge moved into the loop filter (from vctrl and the C1 node with the fitted C1 and C2) beside Q(e) at the cycle's error. These charges are not used by the model.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Before the fix
     - After the fix
   * - ``signoff sim signoff/chobrel.toml gain --corner ss``
     - ``charge_null_ps``, ``charge_slope_fc_per_ps`` (trim 16)
     - -13.19, 0.0380
     - -14.68, 0.0360
   * - same
     - ``bandwidth``, ``phase_margin``, ``cold_start``
     - 7.29 MHz, 56.0°, 8.84 us
     - 6.90 MHz, 56.4°, 8.84 us
   * - ``signoff sim signoff/chobrel.toml loop --corner ss``
     - ``step_error_pct``
     - 25.6 %
     - 18.1 %
   * - same
     - ``final_error_ps``, ``model_final_error_ps``
     - -15.4, -13.2
     - -15.39, -14.66

After the fix, the transistor loop and the model are both still moving at the end of the run, and at cycle 110 they read -15.31 and -15.34 ps. Over all 111 cycles, the charge moved into the filter differs from Q(e) at the same error by 0.025 fC rms, so the filled Q(e) describes the pump in the loop, overshoot included. Between -30 and -15 ps it lies below the straight line that the model had drawn, at -0.451 fC for -25.1 ps and -0.268 fC for -20.7 ps (trim 16).

What stays open
---------------

The large-signal part remains. The transistor loop overshoots to -23.3 ps at cycle 39 and the model to -20.2 ps, and the transistor loop falls more slowly over the first ten cycles (7.6 against 7.0 ps at cycle 9). Because each cycle's charge matches Q(e), this difference lies between vctrl and the ring's phase, not in the pump. Candidates are the capacitance on vctrl beyond the loop filter's own (pump output, ring control input and the top level's wire load), which the .ac fit of the filter does not see, and Kvco and the poles away from the lock voltage. The band search, gain step and pole runs still use the ring decks without the top level's wire loads, which was not measured.

The gain and loop runs above ran on the schematic at ss, the gain run on the tree of commit 20c1ffb and the loop run on the tree of commit be3caf4, whose charge run is the same. The runs before the fix are those on the tree of commit 7314736. The charge decks with the filter, with the helper, with the pump disabled and with the wire loads added were made from the gain run's own charge deck outside the bench. tt and ff were not rerun.
