Chobrel datasheet
=================

Chobrel is an integer-N sub-sampling PLL that clocks the write and strobe timing of a DRAM PHY on ASAP7. It multiplies a 300 MHz reference by an integer N from 12 to 16 and delivers 3.6 to 4.8 GHz on ``clk_out``. It runs from one 0.7 V supply (0.665 to 0.735 V) between -40 and 125 °C.

In normal operation you program N over APB and write a start command. The control logic then enables the analog blocks, picks one of 32 oscillator bands by counting the ring against the reference, measures the oscillator gain and sets the pump trim, and hands the loop to the sampler. Once locked, the reference samples the ring's differential output directly, so no divider sits in the locked path and the detector's gain is the ring's slew at the sampling instant. The logic keeps watching the lock and searches again by itself when the lock is lost.

The pump's 5-bit current trim is set at every start from a gain count between two presets, so the loop bandwidth stays near 8 MHz over corners, bands and ratios. The ring has four current-starved stages and a 5-bit capacitor band bank. Each starving device is split into 455 fixed fins and 65 tuning fins, each part with a series enable. The fixed part carries most of the current from the fixed lines, which ring_control drives from a filtered chain on the bias, and only the tuning part follows the control voltage. The fixed chain's filter is bypassed while ``settle`` is high in the bias step of a cold start. The control range (2/7 to 5/7 of vdd) and the presets are fractions of vdd. A frequency-locked helper, made of a TSPC divider and a PFD with a narrow and a wide dead zone, pulls the ring in and then stays silent. Any helper pulse after capture sets a sticky flag, which the logic reads as loss of lock. The APB register block runs on its own clock, so you can read the status even when the reference has stopped, and a watchdog reports a missing reference.

The control logic is placed and routed with the stock OpenROAD flow of the ASAP7 platform. It takes 4321 standard cells in 527.78 um² and meets timing with 0.032 ns of setup slack and 0.030 ns of hold slack, with no routing violation (layout, flow bench, ``signoff sim signoff/chobrel.toml flow`` on c94398b). The analog blocks have no layout yet. Chobrel is otherwise a pre-layout design on the kit's predictive models. Resistors and capacitors are ideal elements with a corner spread, every local net carries an estimated 0.15 fF wire load, and no figure in this datasheet comes from an extracted layout.

Block diagram
-------------

.. image:: plots/block_diagram.png
   :alt: Chobrel block diagram

The analog top level ``chobrel_pll`` contains the blocks in the frame, each a transistor schematic. ``chobrel_ctrl`` is the SystemVerilog control logic. The constant-gm bias feeds ``bias_n`` and ``bias_p`` to every block, and its ring core feeds ``bias_ring`` to ring_control, which the diagram leaves out. The diagram is drawn by ``tools/block_diagram.py`` (``make block-diagram``), which fails when the blocks of the top level's netlist and those drawn differ.

Pins
----

You connect the pins below. ``chobrel_pll`` holds the analog pins and ``chobrel_ctrl`` the logic pins.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 12 38

   * - Pin
     - Block
     - Direction
     - Domain
     - Function
   * - ``vdd``, ``vss``
     - ``chobrel_pll``
     - supply
     -
     - 0.7 V supply (0.665 to 0.735 V) and ground
   * - ``ref``
     - ``chobrel_pll``
     - in
     - reference
     - 300 MHz reference. The benches drive it through 200 Ω with 30 ps edges.
   * - ``clk_out``
     - ``chobrel_pll``
     - out
     - ring
     - N times the reference, full-swing CMOS for a 50 fF strobe load
   * - ``pclk``, ``presetn``
     - ``chobrel_ctrl``
     - in
     - ``pclk``
     - APB clock, and the asynchronous reset of the whole logic, active low
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - ``chobrel_ctrl``
     - in
     - ``pclk``
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - ``chobrel_ctrl``
     - out
     - ``pclk``
     - APB response. ``pready`` is always high.
   * - ``lock``
     - ``chobrel_ctrl``
     - out
     - ``pclk``
     - locked, and the reference present
   * - ``irq``
     - ``chobrel_ctrl``
     - out
     - ``pclk``
     - any status flag enabled in ``IRQ_ENABLE``

The two blocks connect to each other by the pins below. Each of the four clocks and flags that ``chobrel_pll`` drives is loaded in the loop bench by one kit inverter (``INVx1_ASAP7_75t_R``), which stands for the logic's input.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 12 24

   * - ``chobrel_ctrl`` pin
     - ``chobrel_pll`` pin
     - Direction
     - Domain
     - Function
   * - ``ref_clk``
     - ``ref_buf``
     - to logic
     - reference
     - buffered reference, clocks the sequencer
   * - ``div_clk``
     - ``div``
     - to logic
     - ``div_clk``
     - ring divided by N, up to 700 MHz during the search
   * - ``count_clk``
     - ``count_clk``
     - to logic
     - ``count_clk``
     - ring divided by 4, on only during the search and the gain count
   * - ``fired``
     - ``fired``
     - to logic
     - asynchronous
     - the pfd's sticky flag, set by any pulse that passes its dead zone
   * - ``band0`` to ``band4``
     - ``band0`` to ``band4``
     - to IP
     - ``ref_clk``
     - oscillator band, 0 is the slowest
   * - ``trim0`` to ``trim4``
     - ``trim0`` to ``trim4``
     - to IP
     - ``ref_clk``
     - pump current trim
   * - ``ratio0`` to ``ratio2``
     - ``ratio0`` to ``ratio2``
     - to IP
     - ``ref_clk``
     - divider ratio code, N - 12
   * - ``en_bias``, ``en_ring``, ``en_divider``, ``en_prescaler``, ``en_fll``, ``en_pump``
     - the same names
     - to IP
     - ``ref_clk``
     - block enables
   * - ``settle``
     - ``settle``
     - to IP
     - ``ref_clk``
     - bypass of the oscillator's fixed-line filters, high only through the bias step of a cold start
   * - ``wide``, ``fired_clear``
     - the same names
     - to IP
     - ``ref_clk``
     - the pfd's wide dead zone, and the clear of ``fired``
   * - ``preset_low``, ``preset_mid``, ``preset_high``
     - the same names
     - to IP
     - ``ref_clk``
     - loop filter presets at 5/14, 1/2 and 9/14 of vdd

Every output of ``chobrel_ctrl`` comes from a flip-flop with an asynchronous reset, so it is known as soon as ``presetn`` falls, whether or not a clock runs. The document Control logic and registers, section Ports, gives the logic's ports and section Clock-domain crossings its synchronisers.

Registers
---------

Every register is 32 bits wide at a word address, and bits not listed read zero. An access to another address returns ``pslverr``.

.. list-table::
   :header-rows: 1
   :widths: 9 16 10 13 52

   * - Offset
     - Register
     - Bits
     - Field
     - Function
   * - 0x00
     - ``CONTROL``
     - 0
     - ``start``
     - write one to start the sequence with the fields of this write, reads zero
   * -
     -
     - 1
     - ``stop``
     - write one to stop and disable every block, reads zero
   * -
     -
     - 8:4
     - ``ratio``
     - N, from 12 to 16 (reset 14)
   * -
     -
     - 19:10
     - ``t0``
     - T0 of the trim rule in tenths (reset 669)
   * -
     -
     - 22:20
     - ``retry``
     - failed attempts before ``start_failed`` (reset 3)
   * -
     -
     - 24:23
     - ``quiet``
     - quiet 32-cycle windows of the helper before capture (reset 3, keep it)
   * - 0x04
     - ``STATUS``
     - 0
     - ``lock``
     - locked, and the reference present
   * -
     -
     - 1
     - ``search_failed``
     - the end-band check failed and the sequence stopped
   * -
     -
     - 2
     - ``start_failed``
     - ``retry`` attempts failed and the sequence stopped
   * -
     -
     - 3
     - ``ref_lost``
     - the watchdog found the reference missing, write one to clear
   * -
     -
     - 4
     - ``loss_of_lock``
     - lock was lost after it was set, write one to clear
   * -
     -
     - 5
     - ``ratio_error``
     - a ratio outside 12 to 16 was refused, write one to clear
   * -
     -
     - 11:8
     - ``state``
     - the sequencer's state, with the codes of the start sequence below
   * - 0x08
     - ``RESULT``
     - 4:0, 12:8
     - band, trim
     - chosen band and pump trim
   * - 0x0C
     - ``GAIN_COUNTS``
     - 11:0, 27:16
     - C_low, C_high
     - counts of the chosen band at the low and high presets
   * - 0x10
     - ``BAND_COUNTS``
     - 11:0, 27:16
     - chosen, above
     - final counts of the chosen band and of the band above it
   * - 0x14
     - ``IRQ_ENABLE``
     - 5:1
     - enables
     - which of ``STATUS`` bits 1 to 5 raise ``irq``

A ``CONTROL`` write takes every field at once, so you should read ``CONTROL``, change ``ratio`` and set ``start``, and write the word back. A write whose ``ratio`` lies outside 12 to 16 is refused whole with ``pslverr`` and ``ratio_error``, and nothing changes. The status reaches ``pclk`` through a handshake, so a read can be a few reference cycles old. The document Control logic and registers, section Register map, gives the details.

Start sequence
--------------

The sequencer runs on the reference and steps through the states below after a start. Each row gives the blocks that are enabled and the preset that holds the control voltage. The cycle counts are reference cycles as the RTL runs them.

.. list-table::
   :header-rows: 1
   :widths: 14 6 24 10 32 14

   * - State
     - Code
     - Enabled
     - Preset
     - Action
     - Reference cycles
   * - ``idle``
     - 0
     - none
     - none
     - waits for a start
     -
   * - ``bias``
     - 1
     - bias, ring, divider, prescaler
     - mid
     - lets the bias and ring settle, with ``settle`` high when the bias was off before
     - 64
   * - ``search``
     - 2
     - bias, ring, divider, prescaler
     - mid
     - successive approximation of band4 down to band0, each trial counted over 64 cycles
     - 5 x 74
   * - ``select``
     - 3
     - bias, ring, divider, prescaler
     - mid
     - counts the chosen band and the one above over 256 cycles each, and keeps the nearer
     - 2 x 266
   * - ``gain_low``, ``gain_high``
     - 4, 5
     - bias, ring, divider, prescaler
     - low, then high
     - counts the chosen band at each preset, after 32 cycles to settle
     - 2 x 294
   * - ``trim``
     - 6
     - bias, ring, divider
     - mid
     - checks the end bands and sets trim = round(T0 N / (C_high - C_low))
     - up to 35
   * - ``pull_in``
     - 7
     - bias, ring, divider, helper pump
     - released
     - the helper pulls the ring in with the narrow dead zone
     - up to 600
   * - ``capture``
     - 8
     - bias, ring, divider, helper pump, sampler pump
     - released
     - the sampler takes over with the wide dead zone, and 8 good windows of 32 cycles qualify the capture
     - 256 to 300
   * - ``confirm``
     - 9
     - as ``capture``
     - released
     - holds the qualified capture for 12 more windows with ``lock`` low
     - 384
   * - ``locked``
     - 10
     - as ``capture``
     - released
     - sets ``lock`` and keeps watching the windows and ``fired``
     -
   * - ``wait_reference``
     - 11
     - bias, ring, divider
     - mid
     - waits for the reference to return
     -
   * - ``search_failed``, ``start_failed``
     - 12, 13
     - none
     - none
     - stopped until the next start
     -

To start the PLL and wait for lock, follow these steps:

1. Release ``presetn`` with ``pclk`` running and the reference present.
2. Write ``IRQ_ENABLE`` if you want ``irq`` instead of polling.
3. Read ``CONTROL``, set ``ratio`` to N and ``start`` to one, and write it back. For N = 14 with the reset values of the other fields the word is 0x01BA74E1.
4. Poll ``STATUS`` until ``lock``, ``search_failed`` or ``start_failed`` is set. The cold start row of the electrical characteristics gives the time to lock.
5. Read ``RESULT`` for the chosen band and trim if you want to log them.

A start from ``idle``, ``search_failed`` or ``start_failed``, or the first start after reset, enables the bias from off. ``settle`` is then high for the 64 cycles of the bias step, so that the oscillator's fixed-line filters charge in about 60 ns instead of about 20 us. A restart from any other state, whether the logic makes it or you write a start while the sequence runs, keeps the bias on and ``settle`` low, because the filters are already settled and a bypass would step the fixed lines by the leakage drop across the filter resistor.

Once locked, a window whose divided count differs from 32 by 2 or more, a running drift of 2 counts, or ``fired`` loses lock. The logic then sets ``loss_of_lock``, drops ``lock`` and starts again from ``bias`` by itself, so you only need to wait for ``lock`` again. A failed pull-in, capture or confirmation also starts again from ``bias``, and after ``retry`` failed attempts in a row the logic sets ``start_failed`` and stops with every block disabled. When the reference stops, the watchdog on the divided clock sets ``ref_lost``, ``lock`` falls, and ``state`` reads ``wait_reference``. The sequence starts again from ``bias`` when the reference returns. ``search_failed`` means that the end-band check found the target beyond the reach of band 0 or band 31, or no gain between the presets, which points to a wrong reference or ratio. Write a new start to clear it. A write of one to ``stop`` returns the logic to ``idle`` with every block disabled.

Bring-up library
----------------

The bring-up library in C (``bringup/chobrel_bringup.h``, built by ``make library``) runs this sequence for you over your own bus. You supply one read and one write function for 32-bit words, with a context pointer that the library passes back, so the same code serves your firmware and the testbench. Every call returns a status, a bad argument (a ratio outside 12 to 16 or a null pointer) is refused before any register is touched, and every wait is a count of status reads that you can set. The Bring-up library guide in ``doc/`` gives every call and status.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - What the library does
   * - start (``chobrel_start``)
     - clears the sticky flags, writes the ratio with ``start``, waits until the state shows that the logic took the start, then polls through search, trim, pull-in, capture and confirmation, and returns ``CHOBREL_OK`` once the state reads ``locked`` with ``lock`` set
   * - failed band search
     - returns ``CHOBREL_SEARCH_FAILED`` with the band and counts that the end-band check compared, and writes ``start`` once more when you ask for a retry
   * - running (``chobrel_hold``)
     - reads ``STATUS`` and returns at the first flag, taking a missing reference first, then loss of lock
   * - loss of lock (``chobrel_relock``)
     - clears ``loss_of_lock`` and follows the logic's own restart through a new band search to lock
   * - lost reference (``chobrel_await_reference``)
     - waits while the state reads ``wait_reference``, clears ``ref_lost`` once the watchdog sees the reference again, and follows the restart to lock

``make bringup`` runs the library's C smoke test and its cocotb testcases, in which the library's register accesses drive the APB port of ``chobrel_ctrl`` in Icarus and the phase-domain model closes the loop at tt. In the run of ``make bringup`` on the tree of commit eab65ec, all 11 testcases passed: the reference lost mid-run, a temperature ramp that the control range absorbs and a steeper one that exhausts it (each from the lowest and the highest landing, in both directions), a failed band search with and without a retry, and bad arguments. The steep ramps lose lock, report it and lock again after a new band search.

Electrical characteristics
--------------------------

The table below is generated by ``chobrel/datasheet.py`` (``make datasheet RUN="..."``) from the figures and limits of one whole sign-off, named in its title. Its first part holds the rows of the specification, and its second part the rows that the project adds for each block bench. The corners are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - typical
     - 0.70 V
     - 25 °C
     - nominal
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 °C
     - +20 %
     - +10 %
   * - ff
     - fast
     - 0.735 V
     - -40 °C
     - -20 %
     - -10 %

A few rows run at a crossing of these ranges, which the corner column names (for example ``ff temp=125 vdd=0.665``). Typical is the figure at tt, or the range of the tt figures where the row has one for each ratio. Worst is the least figure of a row with a lower limit, the greatest of a row with an upper limit, and the one farther from the middle of a row with both, with every corner where it occurs. From says whether the figure comes from the schematic, from the phase-domain model (whose parameters come from the same run's schematic benches at that corner) or from a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from .noise and the ring's impulse sensitivity, with BSIM-CMG's default noise parameters because the kit's cards set none. A row is marked open while the project's pending list holds it (the stretch row under its own key, duty_cycle_stretch), and met otherwise, because the sign-off fails on any other miss. A row that the run did not measure is marked not measured, and the stretch row gates nothing.

.. include:: datasheet_table.rst

Figures
-------

.. image:: plots/tuning_tt.png
   :alt: tuning curves of the 32 bands at tt

The tuning curves give the frequency of every band against the control voltage at tt over the control range (2/7 to 5/7 of vdd), with the bands that the search chose for N = 12 to 16 in colour and the targets N x 300 MHz dotted. They come from the schematic, in the osc bench's run ``signoff sim signoff/chobrel.toml osc --corner tt,ss``, drawn by ``python -m chobrel.plot_tuning`` (``make osc-tt``) and committed with b1fbaf1. They show the first ring and have not been redrawn for the split-starving ring, whose band ends at tt are 2.525 and 5.937 GHz (osc bench on the tree of 89fc6e6).

.. image:: plots/lock_tt.png
   :alt: lock transient at tt

The lock transient shows the timing error at each reference edge and the control voltage after a 20 ps phase step at tt with N = 14. The points come from the settling run of the loop bench's two-run form, whose pump, sampler, pulser and filter are transistors and whose ring and dividers are behavioural, and the line from the model with the charge curve Q(e) of the same bench. The loop settles to its own lock point about 11 ps early of the ring's crossing, because the sampling switch opens before the middle of the sampling pulse. The run is the loop bench at tt in the whole sign-off of 5d8a939, drawn by ``python -m chobrel.plot_lock`` (``make loop-tt``).

.. image:: plots/phase_noise_tt.png
   :alt: closed-loop phase noise by source at tt

The phase noise plot gives the closed-loop phase noise at tt with N = 12, the worst ratio there, split by source, with the integration band of 10 kHz to 150 MHz shaded. It is a model estimate from the noise bench's .noise and impulse sensitivity runs of the schematic in the whole sign-off of 5d8a939, drawn by ``python -m chobrel.plot_noise``. The fixed-line drivers lie just under the total and set it. ``plots/phase_noise_ff.png`` gives the same at ff, the corner with the most jitter, for N = 14, its worst ratio, from the same sign-off.

.. image:: plots/wire_loads.png
   :alt: band ends at tt with nominal and doubled wire loads

The wire-load plot gives both ends of every band's tuning range at tt with every wire load at 0.15 fF and at 0.3 fF, and the change of each. It comes from the schematic, in the osc bench's runs of ``make -j 3 wire-loads`` on a clean clone of commit 59307de, which the document Doubled wire loads describes.

Limitations and open items
--------------------------

The generated results table comes from the whole sign-off of 5d8a939, on the split-starving ring, where every row was met except the two rows of the sampler's droop below, which the pending list holds with the floorplan fault. The other figures here name their runs.

- The held difference of the sampler droops by 6.00 mV over a reference period at ss against 1 mV, and by 10.52 mV with fast transistors at 125 °C and 0.665 V (schematic). The off sampling switches leak toward the ring when hot.
- The planted floorplan fault of the logic's layout (core utilisation at 82 %) is not caught by the routing row, because the router clears its violations and only the setup slack fails (layout, flow bench on a patched copy).

The items below stay open, although every row of the specification that covers them is met.

- Random jitter is 3.31 ps at tt, 2.43 ps at ss and 3.70 ps at ff against 4 ps (model estimate, noise bench on the tree of 5f15bb3 at tt and ss and of 4d3494f at ff). The fixed-line drivers of ring_control give 3.14, 2.25 and 3.53 ps of it, against 0.5 ps that the plan allows all of bias and ring_control, so the totals stay above the plan's 1.2 ps target.
- At fixed codes the ring drifts +1337 ppm/°C at tt, +730 ppm/°C at ss and +1397 ppm/°C at ff against the plan's 300 ppm/°C (schematic, osc bench on the tree of 89fc6e6), because the current of the bias's ring core rises with temperature. After lock the control range therefore absorbs a smaller change of temperature than planned, and the bring-up library's temperature ramps are still sized from the first ring's drift.
- When the ring's enable rises, it kicks ``fix_n`` by about +0.2 mV and ``fix_p`` by about -0.23 mV, and the lines take some 50 ns to return, so the ring runs up to 0.2 % off frequency for that time (schematic, charge deck at tt, ss and ff on the tree of ef5b820). The benches start the ring with the lines held where a long run leaves them. A wake from standby within 50 uV of the lines' values is not designed.
- Under threshold mismatch drawn for every device, ten fixed seeds keep both range rows met. Band 0 at the bottom of the control range reaches at most 2.746 GHz at tt, 2.376 GHz at ss and 3.238 GHz at ff, and band 31 at the top at least 5.686, 5.351 and 5.957 GHz (schematic, mismatch bench in the whole sign-off of 5d8a939). In band 16 at vdd/2 the ring's sigma over the seeds is 4.82 % at tt, 2.47 % at ss and 6.74 % at ff against the plan's 3 %, set by the offsets of the fixed lines' diodes. Band overlap and trim under mismatch were not run.

The studies at the crossings of the specification's ranges and with doubled wire loads were rerun on the split-starving oscillator: ``make crossings`` and ``make -j 3 wire-loads`` on a clean clone of 59307de (schematic, and model where marked). The model's cold start at the crossings comes from the gain bench at the crossing corners on the tree of 62a075b, with the first ring, and was not rerun.

- With slow transistors and passives at -20 % and -10 %, band 0 tuned 5.13 % and band 31 4.72 % against 6 % (schematic).
- With slow transistors at -40 °C, the bias block's start-up bench found no operating point, so the bias settling has no figure there (schematic). It settled in 7.9 ns with the first ring's bias. This is not traced.
- With fast transistors at 125 °C and 0.665 V, trim code 1 was 4.18 % off a sixteenth of code 16 against 4 % (schematic).
- On the first ring, at the low-passive crossing, the model's cold start locked at N = 12 and 15 only after a restart, in 15.9 to 16.1 us, and never locked at N = 13, 14 and 16. With fast transistors at 125 °C and 0.665 V, N = 14 and 15 restarted and locked in 16.05 us. The limit is 10 us.
- With every wire load doubled, every row that holds with nominal loads still holds, and the model and the transistor loop agree within 5.6 % at tt (schematic and model, loop bench).

Lock detection cannot yet tell a dead sampler. With the sampler's gain at zero, lock is still asserted in 13 of 18 runs of the plant model (``python -m chobrel.logic sweep`` on the tree of 6cd84a6). Band 31 at ss reaches 5.461 GHz on the schematic and 5.409 GHz with doubled wire loads (osc bench, make -j 3 wire-loads on 59307de), while an extracted ring runs at 0.45 to 0.8 of its schematic, so the range would still miss on a layout.

The quadrature output for strobe centring is deferred by the specification and is not part of this IP yet.
