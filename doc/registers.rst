Control logic and registers
===========================

``chobrel_ctrl`` brings the PLL up and keeps it locked. It enables the analog blocks in turn, searches the 5-bit band bank by counting the ring, measures the oscillator gain between two filter presets to set the pump trim, hands the loop from the frequency-locked helper to the sampler, and watches the lock. You program it through an APB slave on ``pclk``, and you can read its status there even when the reference has stopped.

The logic has four clock domains. The registers run on ``pclk``. The sequencer, the search, the trim and the lock detector run on ``ref_clk``. A Gray counter of divided cycles and the reference watchdog run on ``div_clk``, which can reach 700 MHz during the search. The gated counter of the search and the gain step runs on ``count_clk`` (the ring divided by 4, down to a 0.45 ns period). One asynchronous reset, ``presetn``, clears every register in every domain, and each domain leaves reset two of its own clock edges after ``presetn`` rises. Every output is therefore known from the moment ``presetn`` falls, whether or not any clock runs.

The RTL is in ``rtl/``, one module a file, with ``chobrel_ctrl`` at the top.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 8 68

   * - Port
     - Direction
     - Function
   * - ``pclk``, ``presetn``
     - in
     - APB clock and the asynchronous reset of the whole block, active low
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB response. ``pready`` is always high, so every access takes two cycles.
   * - ``ref_clk``
     - in
     - 300 MHz reference
   * - ``div_clk``
     - in
     - the divider's output (``div`` of ``chobrel_pll``)
   * - ``count_clk``
     - in
     - the prescaler's output, the ring divided by 4
   * - ``fired``
     - in
     - the pfd's sticky flag, set by any pulse that passes its dead zone
   * - ``band0`` to ``band4``, ``trim0`` to ``trim4``, ``ratio0`` to ``ratio2``
     - out
     - band code (0 is the slowest), pump trim, and the divider's ratio code N - 12
   * - ``en_bias``, ``en_ring``, ``en_divider``, ``en_prescaler``, ``en_fll``, ``en_pump``
     - out
     - block enables
   * - ``settle``
     - out
     - bypass of the oscillator's fixed-line filters, high only through the bias step of a cold start
   * - ``wide``, ``fired_clear``
     - out
     - the pfd's wide dead zone and the clear of its ``fired`` flag
   * - ``preset_low``, ``preset_mid``, ``preset_high``
     - out
     - loop filter presets at 5/14, 1/2 and 9/14 of vdd
   * - ``lock``
     - out
     - lock, on ``pclk``, low whenever the watchdog finds the reference missing
   * - ``irq``
     - out
     - any status flag whose bit is set in ``IRQ_ENABLE``

The code, enable, bypass and preset outputs all come straight from flip-flops on ``ref_clk``.

Starting the PLL
----------------

To start the PLL, write ``CONTROL`` with the ratio N in ``ratio`` and a one in ``start``. The logic takes ``ratio``, ``t0``, ``retry`` and ``quiet`` as they stand at that write and runs the sequence below. Poll ``STATUS`` until ``lock`` or one of ``search_failed`` and ``start_failed`` is set. The cycle counts are reference cycles, as the RTL runs them.

.. list-table::
   :header-rows: 1
   :widths: 14 8 52 26

   * - State
     - Code
     - Action
     - Reference cycles
   * - ``bias``
     - 1
     - Enable bias, ring, divider and prescaler, with the mid preset. ``settle`` is high through this step when it finds the bias off.
     - 64
   * - ``search``
     - 2
     - Successive approximation of band4 down to band0 at the mid preset. Each trial band settles for 4 cycles and is counted over 64. The trial bit is kept when the count is at most N * 64 / 4.
     - 5 x 74
   * - ``select``
     - 3
     - Count the chosen band and the one above it over 256 cycles each. The band whose count is nearer N * 256 / 4 wins, and a tie goes to the lower band. Band 31 is counted once.
     - 2 x 266
   * - ``gain_low``, ``gain_high``
     - 4, 5
     - Count the chosen band over 256 cycles at the low and then the high preset, each after 32 cycles to settle. The prescaler is switched off after the second count.
     - 2 x 294
   * - ``trim``
     - 6
     - Check the end bands, then set trim = round(T0 * N / (C_high - C_low)), rounded half up and clipped to 1 to 31, with the mid preset held.
     - up to 35
   * - ``pull_in``
     - 7
     - Release the presets, narrow dead zone, helper pump on, sampler pump off.
     - up to 600
   * - ``capture``
     - 8
     - Sampler pump on, wide dead zone, ``fired`` cleared, and the windows qualify the capture.
     - 256 to 300
   * - ``confirm``
     - 9
     - The qualified capture is held for 12 more windows with ``lock`` still low.
     - 384
   * - ``locked``
     - 10
     - ``lock`` is set, and the lock detector keeps watching.
     -

In the lock sweep, lock is asserted 2556 to 2724 reference cycles (8.52 to 9.08 us) after the start is written at 300 MHz with ``quiet`` at its reset value of 3 (``python -m chobrel.logic sweep`` on the tree of 6cd84a6, plant model). The end-band check sets ``search_failed`` when the target N * 256 / 4 lies more than two counts below C_low or more than two counts above C_high, or when C_high is not above C_low. The search always takes the nearest band, so a target inside band 0 but below its middle still locks (case low_in_band0).

Pull-in ends at the end of a 32-cycle window whose divided count is within 1 of 32, provided that ``fired`` has not been seen for the last ``quiet`` x 32 cycles (96 at reset). Each time ``fired`` is seen during pull-in the logic clears it again.

Keep ``quiet`` at 3. With the narrow zone at ±Zn, a divided edge that crosses it from one side to the other without a helper pulse can still drift by 2 Zn / (``quiet`` x 32) a cycle when capture begins. With one window that is 5.6 ps a cycle at the ss value of 89.6 ps, more than the compressed sampler pump takes out before the divided edge slips past the wide zone, so ``fired`` ends the attempt and the retry takes the cold start past 10 us. Two windows admit 2.8 ps a cycle, which served the first ring, but on the split-starving ring one of 16 start offsets of N = 16 at ss still crossed the zone at about 2.7 ps a cycle and slipped past the wide zone in capture, so the model's cold start took 15.12 us. Three windows admit 1.87 ps a cycle, and the model then locks every start offset of every ratio at tt, ss and ff in at most 9.05 us. The failure notes "Cold start slips out of the wide zone at ss" and "Cold start at ss and N = 16 restarts on the split-starving ring" give the figures.

Lock is decided on windows of 32 reference cycles. A window's count is the number of ``div_clk`` edges in it, read from the Gray counter. The first synchroniser stage samples on the falling edge of ``ref_clk``, because in lock the divided edge sits on the rising edge. During capture, a window is good when its count is within 1 of 32, the running drift (the sum of each window's count less 32) is within 1, and ``fired`` is clear. Any other window restarts the run and the drift. The capture qualifies after 8 good windows in a row that end with zero drift. It is then confirmed for 12 more windows with ``lock`` still low, so ``lock`` is set 20 windows (640 reference cycles) after capture begins, not after the 8 windows of the plan's capture step.

The confirmation is kept because a dead sampler leaves the phase to the helper's small residual frequency error, which seldom carries the divided edge out of the wide zone within 8 windows. On the plant before it modelled the fixed-line filters, a hand-over after one quiet window let lock be asserted with a dead sampler in 11 of the 18 runs of the lock sweep below, and in 17 of them in a copy of the RTL without the confirmation. The two-window hand-over left the helper less drift, and lock was asserted in 15 of the 18. With the filters modelled, the ring runs slow over the first cycles of the bias step while the bypass charges them, which moves the divided edge's phase at the start of pull-in. Lock is then asserted in 13 of the 18 dead runs with one window, in 14 with two and in 13 with three, so the count depends on where pull-in starts as much as on the hand-over rule. The confirmation costs 384 reference cycles (1.28 us). With a working sampler and three windows the sweep asserts lock 2556 to 2724 reference cycles (8.52 to 9.08 us) after the start is written, so the specification's 10 us holds with 0.92 us to spare. With two windows it was 2520 to 2688 cycles, the slowest tt with N = 12, whose pull-in lasted 450 of its 600 cycles. On the earlier plant the slowest was ss with N = 16 at 2760 cycles, whose pull-in lasted 514 cycles because the helper overshot the narrow zone once more before it stayed quiet for two windows. No working capture left the wide zone, so the capture slip does not decide the choice. Note that the plant's sampler pump is linear and does not compress, so the sweep cannot show the slip of the ss cold start. A capture that slips during the confirmation ends the attempt instead of asserting a ``lock`` that is lost soon after. The remaining dead-sampler cases are described in the failure note "Lock asserted with a dead sampler", and three of them stay in the logic bench as listed misses.

Once locked, ``fired``, a window that differs from 32 by 2 or more, or a running drift of 2 loses lock. The logic then sets ``loss_of_lock``, drops ``lock`` and starts again from ``bias``.

Bypass of the fixed-line filters
--------------------------------

The oscillator's fixed lines are driven through RC filters of about 1 MΩ and 20 pF, which take about 20 us to charge. ``settle`` closes a bypass across each filter resistor, so that the filters charge in about 60 ns. It is high for the 64 cycles of a bias step that finds the bias off, and low in every other state and cycle.

The bias is off in reset, ``idle``, ``search_failed`` and ``start_failed``, so a start from any of them is a cold start and gets the bypass. Every other way into ``bias`` keeps the bias on: a failed attempt, a loss of lock, the return of a missing reference, and a start written while the sequence runs. ``wait_reference`` keeps the bias on as well. The filters are then settled, and ``settle`` stays low, because a bypass across a settled filter would step the fixed lines by the leakage drop across its resistor.

``settle`` comes from a flip-flop on ``ref_clk`` with an asynchronous reset to low. It rises on the same edge as ``en_bias`` and falls 64 edges later, as the search begins. A start written during a cold bias step begins the step again with ``settle`` still high. If the reference stops during a cold bias step, the sequencer stands still with ``settle`` high until the reference returns, which only holds the bypass while the filters charge. The following restart from ``wait_reference`` keeps it low.

Failures and special cases
--------------------------

Pull-in and capture end on their time limits, and capture and confirmation also end on ``fired`` or on a failed window. Each such end is a failed attempt, and the sequence starts again from ``bias``. After ``retry`` failed attempts in a row the logic sets ``start_failed`` and stops with every block disabled. A failed end-band check sets ``search_failed`` and stops at once. A new ``start`` clears both flags.

A ``CONTROL`` write whose ``ratio`` lies outside 12 to 16 is refused whole. ``pslverr`` is asserted, ``ratio_error`` is set, and no field and no running sequence changes. An access to an address that is not in the map also returns ``pslverr``.

The watchdog counts ``div_clk`` cycles. ``ref_clk`` toggles a bit every 4 cycles, and when that bit has not changed for 64 divided cycles the watchdog reports the reference missing. ``ref_lost`` is then set, ``lock`` falls, and ``STATUS.state`` reads ``wait_reference`` (11). While the reference is missing the sequencer stands still, because it runs on ``ref_clk``. When the reference returns, the sequencer waits until the watchdog sees it again and then starts from ``bias``. A restart after a missing reference does not count as a failed attempt.

A write of one to ``stop`` returns the logic to ``idle`` with every block disabled.

Register map
------------

Every register is 32 bits wide at a word address. Bits not listed read zero.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 60

   * - Offset
     - Name
     - Access
     - Contents
   * - 0x00
     - ``CONTROL``
     - read, write
     - start and stop commands and the settings they take
   * - 0x04
     - ``STATUS``
     - read, write one to clear
     - lock, failure flags and the sequencer's state
   * - 0x08
     - ``RESULT``
     - read
     - chosen band and trim
   * - 0x0C
     - ``GAIN_COUNTS``
     - read
     - counts of the chosen band at the low and high presets
   * - 0x10
     - ``BAND_COUNTS``
     - read
     - final counts of the chosen band and the band above it
   * - 0x14
     - ``IRQ_ENABLE``
     - read, write
     - which status flags raise ``irq``

``CONTROL``

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 62

   * - Bits
     - Field
     - Reset
     - Function
   * - 0
     - ``start``
     - 0
     - Write one to start the sequence with the fields of this write. Reads zero.
   * - 1
     - ``stop``
     - 0
     - Write one to stop and disable every block. Reads zero.
   * - 8:4
     - ``ratio``
     - 14
     - N, from 12 to 16
   * - 19:10
     - ``t0``
     - 669
     - T0 of the trim rule in tenths (669 is 66.9)
   * - 22:20
     - ``retry``
     - 3
     - failed attempts before ``start_failed``, where 0 counts as 1
   * - 24:23
     - ``quiet``
     - 3
     - windows of 32 cycles for which the helper must stay quiet before pull-in hands over to capture, where 0 counts as 1

``STATUS``

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Bits
     - Field
     - Function
   * - 0
     - ``lock``
     - locked, and the reference present
   * - 1
     - ``search_failed``
     - the end-band check failed and the sequence stopped
   * - 2
     - ``start_failed``
     - ``retry`` attempts failed and the sequence stopped
   * - 3
     - ``ref_lost``
     - the watchdog found the reference missing. Write one to clear.
   * - 4
     - ``loss_of_lock``
     - lock was lost after it was set. Write one to clear.
   * - 5
     - ``ratio_error``
     - a ratio outside 12 to 16 was refused. Write one to clear.
   * - 11:8
     - ``state``
     - the sequencer's state, with the codes of the table above (0 ``idle``, 11 ``wait_reference``, 12 ``search_failed``, 13 ``start_failed``)

``RESULT`` holds the band in bits 4:0 and the trim in bits 12:8. ``GAIN_COUNTS`` holds C_low in bits 11:0 and C_high in bits 27:16. ``BAND_COUNTS`` holds the count of the band that the successive approximation chose in bits 11:0 and that of the band above it in bits 27:16. ``IRQ_ENABLE`` uses the bit positions of ``STATUS`` from 1 to 5.

The status reaches ``pclk`` through a handshake, so a read can be a few reference cycles old. While the reference is missing, ``lock`` and ``state`` come from the watchdog instead.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Signal
     - From, to
     - Scheme
   * - command word
     - ``pclk`` to ``ref_clk``
     - held word with a request toggle through two flip-flops and an acknowledge back
   * - status word
     - ``ref_clk`` to ``pclk``
     - the same handshake in the other direction
   * - counting window
     - ``ref_clk`` to ``count_clk``
     - two flip-flops
   * - counter busy, count
     - ``count_clk`` to ``ref_clk``
     - busy through two flip-flops. The count is read only after busy has fallen, so it is static.
   * - Gray count
     - ``div_clk`` to ``ref_clk``
     - one flip-flop on the falling edge, then two on the rising edge
   * - reference toggle
     - ``ref_clk`` to ``div_clk``
     - two flip-flops
   * - reference missing
     - ``div_clk`` to ``ref_clk`` and ``pclk``
     - two flip-flops in each
   * - ``fired``
     - pfd to ``ref_clk``
     - two flip-flops
   * - ``presetn``
     - to every domain
     - asserted asynchronously, released through two flip-flops of the domain

Verification
------------

The logic bench runs ``chobrel_ctrl`` in Icarus Verilog under cocotb, closed around a plant model of the analog IP (``chobrel.plant``). The plant takes its block figures at tt, ss and ff from ``tests/cases/plant_<corner>.json``, which ``chobrel.plant_cases`` writes. A separate reset test in Icarus counts the output bits that are unknown in reset and after it, with the clocks stopped and running. To run both, use::

    make logic

It prints a line for each case, ``failures`` and ``reset_unknown_outputs``. ``make rtl-lint`` synthesises the RTL with yosys.

The plant also models the fixed-line filters. With ``settle`` high they reach their final current within the bias step. After a cold bias enable with ``settle`` low they approach it with a time constant of 20 us, and the ring runs at about 1/8 of its frequency, because the fixed share carries 7/8 of the starving current. Every case except the three listed misses checks ``settle`` on each reference edge. It must be high from the edge that turns ``en_bias`` on until 64 edges have passed, and low on every other edge, and each case must show exactly one cold start. The restarts after a failed attempt (case sampler_gain_zero), after a loss of lock (case sampler_slip) and after a missing reference (case reference_lost) must therefore keep it low. In copies of the RTL run through the same cases, ``settle`` held low made all 14 cases outside the listed misses fail, the lock cases because the search counts a slow ring and ends in ``search_failed``. ``settle`` high on every bias step made those three restart cases fail.

The lock sweep runs the same logic around the plant at tt, ss and ff with N = 12, 14 and 16. It starts 18 runs with the sampler's gain at zero (both signs of the pump's offset current) and 45 with a working sampler whose lock point lies 0, ±0.25 and ±0.45 ring periods from the divided edge. It prints a line for each run and each of its hand-overs, with the length of pull-in, the quiet periods before the hand-over, the divided edge's drift over the last window and its largest offset in capture. It then prints ``dead_runs_locked``, ``working_runs_not_held``, the range of lock times and the extremes of the hand-overs. It is not part of sign-off. To run it, use::

    python -m chobrel.logic sweep

Add ``--quiet-windows 1`` (or 2) to write that value to ``quiet`` instead of its reset value. The table gives the sweep's figures on the plant model with the fixed-line filters, with ``quiet`` at 1 and 2 (``python -m chobrel.logic sweep --quiet-windows 1`` and ``python -m chobrel.logic sweep`` on the tree of 8803940, when 2 was the reset value) and at 3 (``python -m chobrel.logic sweep`` on the tree of 6cd84a6).

.. list-table::
   :header-rows: 1

   * - ``quiet``
     - Dead runs locked
     - Working lock times (reference cycles)
     - Least quiet periods
     - Largest drift (ps a cycle)
     - Largest offset in capture (ps)
   * - 1
     - 13 of 18
     - 2460 to 2592
     - 34
     - 1.82
     - 188
   * - 2
     - 14 of 18
     - 2520 to 2688
     - 66
     - 1.37
     - 182
   * - 3
     - 13 of 18
     - 2556 to 2724
     - 98
     - 1.37
     - 184

The plant counts a period as quiet when the helper's pulse did not pass the narrow zone, and it leaves out the last 4 periods of pull-in, which the logic cannot see when it decides the hand-over. Every lock case checks that at least ``quiet`` x 32 such periods came before each hand-over.

The fault ``tests/faults/search_compare.patch`` inverts the search comparison, which makes the lock cases fail.
