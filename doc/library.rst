Bring-up library
================

The bring-up library runs Chobrel from a host processor through the APB register block of ``chobrel_ctrl``. It programs the ratio, starts the sequence and waits for lock, reads the lock status and the search's results, and handles a failed band search, a loss of lock and a missing reference. It is written in C and reaches the registers only through two functions that you supply, so the same code serves a real bus and the cocotb testbench. Every call returns a status, and every wait is a count of status reads, never a time.

The registers, their fields and the sequence that the logic runs are described in Control logic and registers, which you should read first.

Building and linking
--------------------

The sources are ``bringup/chobrel_bringup.c`` and its header ``bringup/chobrel_bringup.h``. To build the shared library ``build/bringup/libchobrel_bringup.so``, use::

    make library

It is compiled by g++ as C++ (``g++ -x c++ -O2 -fPIC -shared``). The header wraps its declarations in ``extern "C"``, so a C host, a C++ host and Python's ctypes all find the same names. To link a host program, include ``chobrel_bringup.h`` and add ``-Lbuild/bringup -lchobrel_bringup``. You can also compile the source into your own firmware, since it needs nothing beyond ``stdint.h`` and ``stddef.h`` and compiles as C99 as well.

The library keeps no state outside the ``chobrel_device`` structure that you pass to every call. Calls on one device must not run at the same time.

Bus callbacks
-------------

You hand the library one read and one write function and a context pointer, which it passes back to them unchanged. Each access is one 32-bit word at a byte address of the register map.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Callback
     - Contract
   * - ``int read(void *context, uint32_t address, uint32_t *value)``
     - Read the word at ``address`` into ``*value``. Return zero when the access completed, anything else for a bus error (for example ``pslverr``).
   * - ``int write(void *context, uint32_t address, uint32_t value)``
     - Write ``value`` to ``address``. Return zero when the access completed, anything else for a bus error.

A non-zero return ends the call with ``CHOBREL_BUS_ERROR``.

Calls
-----

Every call checks its arguments before it touches the bus. A null device, a device that was never opened, a null callback, a ratio outside 12 to 16, a ``retry_search`` other than 0 or 1, a poll count of zero or a null ``info`` where one is required returns ``CHOBREL_BAD_ARGUMENT`` with no register read or written and the device unchanged. Where ``info`` is optional you can pass a null pointer.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - Call
     - Action
     - Statuses besides ``OK``, ``BAD_ARGUMENT`` and ``BUS_ERROR``
   * - ``chobrel_open(device, read, write, context)``
     - Fill ``device`` with the callbacks and the default poll limit of 100000. No bus access.
     -
   * - ``chobrel_set_poll_limit(device, polls)``
     - Set the largest number of status reads that one call may make.
     -
   * - ``chobrel_program_ratio(device, ratio)``
     - Write the ratio into ``CONTROL`` without a start, keeping the other fields, and read it back. The divider takes it at the next start.
     - ``RATIO_REFUSED``
   * - ``chobrel_start(device, ratio, retry_search, info)``
     - Run the start sequence below and wait for lock. With ``retry_search`` at 1, a failed search is started once more.
     - ``SEARCH_FAILED``, ``START_FAILED``, ``NOT_LOCKED``, ``REFERENCE_LOST``, ``TIMEOUT``
   * - ``chobrel_stop(device)``
     - Write ``stop``, which disables every block.
     -
   * - ``chobrel_read_status(device, info)``
     - Read ``STATUS``, ``RESULT``, ``GAIN_COUNTS`` and ``BAND_COUNTS`` into ``info`` (required).
     -
   * - ``chobrel_check(device, info)``
     - Read ``STATUS`` once and classify it.
     - ``REFERENCE_LOST``, ``LOSS_OF_LOCK``, ``SEARCH_FAILED``, ``START_FAILED``, ``NOT_LOCKED``
   * - ``chobrel_hold(device, polls, info)``
     - Repeat ``chobrel_check`` up to ``polls`` times and return at the first status that is not ``OK``.
     - as ``chobrel_check``
   * - ``chobrel_relock(device, info)``
     - Handle a loss of lock: clear ``loss_of_lock`` and follow the new band search to lock.
     - as ``chobrel_start``
   * - ``chobrel_await_reference(device, info)``
     - Handle a missing reference: wait for the watchdog to clear, then follow the restart to lock.
     - as ``chobrel_start``

``chobrel_check`` and ``chobrel_hold`` fill only ``lock``, ``state`` and ``flags`` of ``info``, because they read one register. The other calls that take ``info`` fill all of it before they return, whatever their status, except after a bus error. ``device->polls`` and ``device->starts`` give the status reads and the start writes of the last call.

.. list-table::
   :header-rows: 1
   :widths: 8 26 66

   * - Code
     - Status
     - Meaning
   * - 0
     - ``CHOBREL_OK``
     - done, and locked where the call waits for lock
   * - 1
     - ``CHOBREL_BAD_ARGUMENT``
     - refused before any bus access
   * - 2
     - ``CHOBREL_BUS_ERROR``
     - a callback returned non-zero
   * - 3
     - ``CHOBREL_TIMEOUT``
     - the poll limit was reached with the sequence still running
   * - 4
     - ``CHOBREL_NOT_LOCKED``
     - running but not locked, or stopped by a ``stop`` write
   * - 5
     - ``CHOBREL_SEARCH_FAILED``
     - the end-band check failed, so the target lies outside the bands, and the logic stopped
   * - 6
     - ``CHOBREL_START_FAILED``
     - ``CONTROL.retry`` attempts failed and the logic stopped
   * - 7
     - ``CHOBREL_LOSS_OF_LOCK``
     - ``loss_of_lock`` is set
   * - 8
     - ``CHOBREL_REFERENCE_LOST``
     - ``ref_lost`` is set or the state reads ``wait_reference``
   * - 9
     - ``CHOBREL_RATIO_REFUSED``
     - the register block did not take a ratio that the library had checked

``chobrel_status_text`` and ``chobrel_state_text`` return a fixed string for a status and for a ``STATUS.state`` code.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - ``chobrel_lock_info`` field
     - Contents
   * - ``lock``
     - ``STATUS.lock``
   * - ``state``
     - ``STATUS.state``, with the codes of Control logic and registers
   * - ``flags``
     - ``STATUS`` bits 1 to 5 (``search_failed``, ``start_failed``, ``ref_lost``, ``loss_of_lock``, ``ratio_error``) in place
   * - ``band``, ``trim``
     - ``RESULT``
   * - ``count_low``, ``count_high``
     - ``GAIN_COUNTS``
   * - ``count_band``, ``count_upper``
     - ``BAND_COUNTS``

Polling
-------

A poll is one read of ``STATUS``, and the limit holds for each call on its own. The logic locks 2520 to 2760 reference cycles (8.4 to 9.2 us) after a start, and each failed attempt adds up to about 2900 more, so set the limit from your bus's read time. At 30 ns a read, as in the testbench, a start takes about 290 polls. The default of 100000 covers every ``CONTROL.retry`` setting down to a read time of 1 ns. When the limit is reached while the reference is missing, the call returns ``CHOBREL_REFERENCE_LOST`` instead of ``CHOBREL_TIMEOUT``.

Starting
--------

``chobrel_start`` takes these steps:

#. It checks the arguments.
#. It writes one to ``ref_lost``, ``loss_of_lock`` and ``ratio_error`` in ``STATUS`` to clear flags left from an earlier run. A new start clears ``search_failed`` and ``start_failed`` itself.
#. It reads ``CONTROL`` and writes it back with the new ratio and ``start``, so ``t0``, ``retry`` and ``quiet`` keep the values that you or the reset gave them.
#. It polls until the state reads ``bias``, ``search`` or ``select``, which shows that the logic has taken the start. The status reaches ``pclk`` through a handshake a few reference cycles late, so the first reads after the write can still show the state before the start, a stale ``search_failed`` for example. Later states are not taken as the start, because a sequence that was about to lock when you wrote ``start`` could otherwise be read as the new one.
#. It polls while the logic runs bias, search, select, the gain counts, trim, pull-in, capture and confirmation, and returns ``OK`` when the state reads ``locked`` with ``lock`` set. It returns at once when the state reads ``search_failed``, ``start_failed`` or ``idle``.
#. It reads the results into ``info``.

The library takes lock from the state and the ``lock`` bit together. The ``lock`` flip-flop follows the state one reference cycle later, so one status word can carry ``lock`` with the state ``bias`` just after a loss of lock, or the state ``locked`` with ``lock`` still clear.

Failed band search
------------------

When the target N × 300 MHz lies outside band 0 or band 31, the end-band check sets ``search_failed`` and the logic stops with every block disabled. ``chobrel_start`` returns ``CHOBREL_SEARCH_FAILED``, and ``info`` holds the band and the gain counts that the check compared. With ``retry_search`` at 1 it writes ``start`` once more and returns the second attempt's status, with ``device->starts`` at 2. A retry helps only when the reference or the supply has moved since the first attempt, because the same target fails the same way.

Watching the lock
-----------------

Call ``chobrel_check`` or ``chobrel_hold`` while the PLL runs. The classification takes the missing reference first, then loss of lock, then the stopped states, and returns ``OK`` only while ``lock`` is set and no flag is.

Loss of lock
------------

After ``fired``, a window off by 2 or more or a running drift of 2, the logic sets ``loss_of_lock``, drops ``lock`` and starts again from ``bias`` by itself, so a new band search follows. ``chobrel_hold`` returns ``CHOBREL_LOSS_OF_LOCK``, and you call ``chobrel_relock``. It clears the flag and follows the logic's own restart to lock, without writing ``start``, which would only begin the sequence again. Where the logic has stopped instead (``idle``, ``search_failed`` or ``start_failed``), it writes ``start`` with the last ratio and follows that.

Lost reference
--------------

When the watchdog finds the reference missing, ``ref_lost`` is set, ``lock`` falls and the state reads ``wait_reference``. ``chobrel_hold`` returns ``CHOBREL_REFERENCE_LOST``, and you call ``chobrel_await_reference``. It polls while the state reads ``wait_reference`` and writes one to ``ref_lost`` until the flag stays clear, which happens only once the watchdog sees the reference again. The logic then restarts from ``bias``, and the library follows that restart to lock. The state published just before the reference stopped can still arrive after the watchdog clears, so the library waits for a running state before it takes ``locked`` as the new lock. Where the logic had stopped, it writes ``start`` as for a loss of lock.

Temperature ramps
-----------------

The ramps of the testcases are sized from the osc bench's figures of the whole sign-off of 5c56288 (schematic), which ``tests/cases/bringup/osc_figures.json`` holds and ``chobrel.ramps`` reads. A held lock moves through a share of the control range per degree of::

    r = |drift| / tuning_min

where ``drift`` is the ring's drift at fixed codes and ``tuning_min`` the smallest band's tuning over the control range.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``drift_ppm_per_c``
     - ``tuning_min_pct``
     - Landings (% of the control range)
     - r (% of the control range per °C)
   * - tt
     - 231.1
     - 10.29
     - 47.2 to 63.5
     - 0.225
   * - ss
     - 106.3
     - 6.80
     - 49.8 to 72.2
     - 0.156
   * - ff
     - 55.5
     - 16.15
     - 32.3 to 55.2
     - 0.034

The lowest landing is 32.3 % (ff) and the highest 72.2 % (ss), so the margin to the nearer edge is 27.8 %, at the top. The absorbed ramp uses half of it, 13.9 % of the control range, which is 61.9 °C at tt, the corner with the largest r. The steep ramp is 1.5 times the whole range, which needs 668 °C at tt and 4367 °C at ff. That is more than the 165 °C from -40 to 125 °C at the measured drift, so the steep ramp is applied as the equivalent frequency drift, not as a temperature.

Each ramp case locks at tt with N = 14, moves the lock to the lowest or the highest landing through the plant's ``drift`` input over 2000 reference cycles, and then ramps over 3000 reference cycles with a rising temperature (a faster ring, so vctrl falls) or a falling one. The ramp is applied as a share of the plant's own band tuning and printed as degrees at the tt drift. The time is compressed, so the loop also tracks a steeper slope than any temperature gives.

Testcases
---------

The testcases load the library into cocotb through ctypes. Each call runs in a ``bridge`` thread, and its callbacks drive the APB port of ``chobrel_ctrl`` in Icarus Verilog, while the plant of the logic bench closes the loop at tt. To build the library and run them, use::

    make bringup

It first runs a smoke test in C (``tests/bringup/smoke.c``) against a scripted register block, which checks the refused arguments, a start past a stale state, a failed search with and without its retry, the poll limit and a bus error. It then prints the ramp sizing, a line for each library call and each case, then ``cases``, ``listed_misses``, ``failures`` and ``cpu_minutes``, and exits non-zero on a failure outside the listed misses or when the run cannot run. The table gives the figures of one ``make bringup`` on the plant model, on a working tree of d15b2af with the library added and the gated counter's carry written as a wide AND. The run took 0.60 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Case
     - Result
     - Figures
   * - ``reference_lost_mid_run``
     - pass
     - N = 13, reference stopped for 200 periods in lock. ``chobrel_hold`` reported the missing reference while it was still missing, and ``chobrel_await_reference`` saw the restart from ``bias`` and returned lock 2781 reference cycles later with no flag left.
   * - ``absorbed_ramp_lowest_up``
     - pass
     - vctrl 32.3 to 18.4 %, ring drift +1.43 % (+62 °C), lock held, divided edge within 5.5 ps
   * - ``absorbed_ramp_lowest_down``
     - pass
     - vctrl 32.3 to 46.2 %, ring drift -1.39 % (-60 °C), lock held, within 5.0 ps
   * - ``absorbed_ramp_highest_up``
     - pass
     - vctrl 72.2 to 58.3 %, ring drift +1.38 % (+60 °C), lock held, within 5.5 ps
   * - ``absorbed_ramp_highest_down``
     - pass
     - vctrl 72.2 to 86.1 %, ring drift -1.34 % (-58 °C), lock held, within 5.0 ps
   * - ``steep_ramp_lowest_up``
     - pass
     - ring drift +18.0 %. Lock lost after 1943 of 3000 periods with vctrl at -66.7 % (0 V), loss reported, new search to band 10, lock.
   * - ``steep_ramp_lowest_down``
     - pass
     - ring drift -13.2 %. Lost after 2807 periods at 166.7 % (vdd), new search to band 23, lock.
   * - ``steep_ramp_highest_up``
     - pass
     - ring drift +17.2 %. Lost after 2834 periods at -66.7 %, new search to band 11, lock.
   * - ``steep_ramp_highest_down``
     - pass
     - ring drift -12.8 %. Lost after 2078 periods at 166.7 %, new search to band 23, lock.
   * - ``search_failed_retry``
     - pass
     - N = 16 on a 400 MHz reference. ``CHOBREL_SEARCH_FAILED`` with one start write, and with two when a retry was asked. The logic stopped.
   * - ``bad_arguments``
     - pass
     - 20 calls with ratios 0, 11, 17, 31 and 2^32 - 1, a bad ``retry_search``, zero polls and null pointers. Each returned ``CHOBREL_BAD_ARGUMENT`` with no bus access, and all six registers read the same before and after.

Note that the plant's ring keeps its linear tuning past the ends of the control range out to the rails, so the steep ramps lose lock only where vctrl reaches 0 V or vdd, 0.67 of the control range beyond its edge. No bench measures the loop between the control range's edge and the rail, where the pump and the ring are outside the ranges their benches cover.
