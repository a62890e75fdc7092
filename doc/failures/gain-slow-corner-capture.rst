Cold start slips out of the wide zone at ss
===========================================

At ss the gain bench stopped in the model's cold start. An earlier run ended N = 12 "lost in confirmation", and a run on the current netlists ended "fired in capture". The model mirrors the logic here, and apart from the pump's charge at ratios other than 14 (see "Pump charge measured at one ratio only") the parameters it takes from the bench are right. This is a fault of the loop at ss, not of the model.

Pull-in hands over to capture after one window of 32 cycles in which the helper stayed quiet. With the narrow zone at its ss width of 89.6 ps, that admits a residual drift of up to 2 x 89.6 / 32 = 5.6 ps a cycle, and the failing starts handed over at 4.7 to 5.2 ps a cycle. At ss the sampler's pump delivers at most 0.73 fC a cycle at trim 16, or about 1.1 fC at its ss trims of 23 to 25, so it needs over 100 cycles to take out a drift of 5 ps a cycle. Meanwhile the divided edge slips whole ring periods and reaches 699 to 755 ps, past the 677 ps wide zone, so `fired` ends the attempt.

The table gives the model's cold starts at ss over 16 pull-in start offsets, with the ss figures of the gain bench (Q(e) moved to each ratio as in "Pump charge measured at one ratio only").

.. list-table::
   :header-rows: 1

   * - Ratio
     - Largest drift at hand-over, one quiet window (ps/cycle)
     - Failed starts, one quiet window
     - Largest drift, two quiet windows (ps/cycle)
     - Slowest lock, two quiet windows (us)
   * - 12
     - 4.12
     - 0 of 16
     - 0.79
     - 8.63
   * - 13
     - 2.63
     - 0 of 16
     - 1.91
     - 8.84
   * - 14
     - 5.18
     - 1 of 16
     - 0.76
     - 8.52
   * - 15
     - 0.81
     - 0 of 16
     - 0.81
     - 8.52
   * - 16
     - 4.73
     - 1 of 16
     - 0.87
     - 8.52

The margin is thin at tt as well, where one start of N = 15 reaches 492 ps against the 508 ps wide zone. The logic must hand over only after the helper has been quiet for two windows (64 cycles), which admits 2.8 ps a cycle at 89.6 ps. With that rule every start locked at ss, no start went past 63 ps at tt, and the slowest lock moved from 8.31 to 8.63 us at both tt and ff. A narrow zone held to about 63 ps at ss also locked every start (8.63 us at most), but it leaves less margin against the drift.

The logic now hands over after two quiet windows. The sequencer takes the number of windows from the ``quiet`` field of ``CONTROL``, whose reset value is 2, and the model's cold start takes ``chobrel.counting.QUIET_WINDOWS``, which is also 2, so the gain bench walks the cold start as the logic runs it. A failed attempt is still followed by a second one from bias, and the bench still stops when no start locks. At ss every one of the 16 start offsets locks on its first attempt at every ratio.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Slowest lock (us)
     - Its pull-in (cycles)
   * - 12
     - 8.63
     - 448
   * - 13
     - 8.84
     - 512
   * - 14
     - 8.52
     - 416
   * - 15
     - 8.52
     - 416
   * - 16
     - 8.52
     - 416

The cold start row reads 8.84 us against the 10 us limit. The closed-loop bandwidth stays between 7.00 and 7.46 MHz and the phase margin between 58.4 and 58.7 deg. Note that the pull-in of N = 13 uses 512 of its 600 cycles. In the logic bench's plant the slowest pull-in is 514 cycles, at ss with N = 16, where the helper overshoots the narrow zone once more before it stays quiet for two windows.

Seen in ``signoff sim signoff/chobrel.toml gain --corner ss`` (and ``tt``, ``ff``) and in replays of their cold starts with ``chobrel.model.cold_start``, on the schematic. The fix was checked in ``signoff sim signoff/chobrel.toml gain --corner ss`` (model cold start on the schematic's figures) and with the logic bench and its lock sweep (``signoff sim signoff/chobrel.toml logic`` and ``python -m chobrel.logic sweep``, plant model).
