Loop bring-up on behavioural blocks
===================================

Chobrel's sub-sampling loop was first closed with every analog block replaced
by a behavioural model, and the models were then swapped for the blocks'
schematics in seven steps until every analog block was transistors. Each step
keeps the transistor blocks of the steps before it, and adds the blocks that
set the loop gain one at a time, so that a change in the loop's response
points at one block. The bring-up deck and its models stay outside the IP.

Every run is the same deck at tt, 0.7 V and 25 °C, with N = 14 and a 300 MHz
reference. It starts in lock with the filter preset to the lock voltage and
the sample 20 ps ahead of a rising crossing of out_p - out_n, and runs for
112 reference cycles with a largest step of 4.76 ps (50 steps a ring period,
4 ps in step 7) on one thread. The figures come from the schematic with
behavioural blocks: the transistor blocks are the schematic netlists with wire
loads, each net between blocks carries the top level's wire load, and the
other blocks are the models.

The behavioural blocks
----------------------

The models were fitted to the transistor blocks at tt before the first run, so
that the all-behavioural loop has the transistor loop's gain. The ring model
runs at 4.2 GHz at 0.367 V with 1.372 GHz/V, its difference has a slope of
1.14 V/rad at the crossing and flattens near 0.97 vdd like the transistor
ring, and its tap leads the crossing by 0.184 of a period. The pump's gm is
1.87 uA/V at trim code 16, the sampler has 2.8 kΩ switches and 3 fF hold
capacitors, the pulser's gate lasts 4 ring periods with its middle 0.70 ns
after the sample, the dead zones are 63 and 508 ps, and the helper pump gives
18 uA. The small-signal loop gain Kpd · gm · D · Kvco is then 0.98 of the
plan's. The README of the behavioural bring-up loop lists each value with the
run it comes from, in its section on the behavioural blocks.

Running a step
--------------

Build the netlists with ``make netlists`` and run each step from the work
tree as

.. code-block:: text

   build/venv/bin/python benches/behavioural/run_loop.py ARGUMENTS

with the arguments of the table below. The script probes the first reference
edge into place, runs the loop, and judges the lock against the plan's linear
loop. It passes when the last reference cycle holds 14 ring cycles, at least
20 cycles follow settling to 2 % of the step, the transient stays within 20 %
of the step from the linear model, and the helper loop stays silent.

For the transistor ring, pass its band and lock voltage and start the
reference after the ring has settled, which takes about 9.5 ns from its
enable. The lock voltage depends on the time step. It is 0.367 V at 4.76 ps,
as the loop bench found at tt, and 0.365 V at 4 ps. The probes print the
ring's offset from 4.2 GHz in ppm before the reference starts, and warn when
it exceeds 100 ppm.

Results
-------

Each row adds the named blocks to those of the rows above. The settling time
is counted from the first sample, the final error is the mean of the last ten
cycles (ring late positive), and the fitted gain ratio is the loop gain that
best fits the transient, as a ratio to the plan's. No step showed a helper
pulse or set ``fired``. CPU minutes include the probes.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks as transistors
     - locked_cycles
     - Settle time
     - Final error
     - Fitted gain ratio
     - Helper pulses / fired
     - CPU minutes
     - Run folder and arguments
   * - 0
     - none
     - 111 of 111
     - 266.7 ns (80 cycles)
     - -9.25 ps
     - 0.875
     - 0 / 0
     - 0.6
     - ``/tmp/chobrel/swap/step0``, ``--run-dir /tmp/chobrel/swap/step0``
   * - 1
     - bias, out_buffer, prescaler
     - 111 of 111
     - 243.3 ns (73 cycles)
     - -9.34 ps
     - 0.88
     - 0 / 0
     - 2.1
     - ``/tmp/chobrel/swap/step1``, ``bias out_buffer prescaler --run-dir /tmp/chobrel/swap/step1``
   * - 2
     - divider, pfd, fll_pump
     - 111 of 111
     - 283.3 ns (85 cycles)
     - -9.50 ps
     - 0.885
     - 0 / 0
     - 11.2
     - ``/tmp/chobrel/swap/step2``, ``bias out_buffer prescaler divider pfd fll_pump --run-dir /tmp/chobrel/swap/step2``
   * - 3
     - loop_filter
     - 111 of 111
     - 283.3 ns (85 cycles)
     - -9.47 ps
     - 0.885
     - 0 / 0
     - 12.1
     - ``/tmp/chobrel/swap/step3``, ``bias out_buffer prescaler divider pfd fll_pump loop_filter --run-dir /tmp/chobrel/swap/step3``
   * - 4
     - gm_pump
     - 111 of 111
     - 280.0 ns (84 cycles)
     - -8.53 ps
     - 0.85
     - 0 / 0
     - 13.7
     - ``/tmp/chobrel/swap/step4``, ``bias out_buffer prescaler divider pfd fll_pump loop_filter gm_pump --run-dir /tmp/chobrel/swap/step4``
   * - 5
     - ref_pulser
     - 111 of 111
     - 280.0 ns (84 cycles)
     - -7.24 ps
     - 0.855
     - 0 / 0
     - 13.1
     - ``/tmp/chobrel/swap/step5``, ``bias out_buffer prescaler divider pfd fll_pump loop_filter gm_pump ref_pulser --run-dir /tmp/chobrel/swap/step5``
   * - 6
     - sampler
     - 111 of 111
     - 283.3 ns (85 cycles)
     - -11.36 ps
     - 0.765
     - 0 / 0
     - 13.4
     - ``/tmp/chobrel/swap/step6``, ``bias out_buffer prescaler divider pfd fll_pump loop_filter gm_pump ref_pulser sampler --run-dir /tmp/chobrel/swap/step6``
   * - 7
     - vco
     - 111 of 111
     - 283.3 ns (85 cycles)
     - -10.08 ps
     - 0.655
     - 0 / 0
     - 23.8
     - ``/tmp/chobrel/swap/step7``, ``--all --band 19 --vlock 0.365 --start 9.5e-9 --max-step 4e-12 --run-dir /tmp/chobrel/swap/step7``

Every step locked with 26 or more cycles after settling, and the first error
was within 0.2 ps of 20 ps. The model of the plan's loop, with td measured
from each run, gives 8.0 MHz and 58.7°. Against it the transient differed by
3.4 to 4.2 % of the step in steps 0 to 3, 4.6 % in steps 4 and 5, 8.0 % in
step 6 and 11.8 % in step 7.

Steps 0 and 1 have the behavioural pulser and sampler without the transistor
divider's edges, and at a 4.76 ps step their measured errors scatter by about
0.3 ps from cycle to cycle. Their settling times, 80 and 73 cycles, come from
that scatter. The all-behavioural loop at a 1 ps step settles in 283.3 ns
(85 cycles) with a final error of -9.01 ps and a fitted gain ratio of 0.885,
which is the figure to compare with the later steps.

Reading the steps
-----------------

The blocks outside the locked path, the helper blocks and the filter leave the
response as it was: from step 0 at 1 ps to step 3 the settling time stays at
85 cycles, the fitted gain ratio at 0.875 to 0.885 and the final error
within 0.5 ps. The transistor divider gives its first divided edge about 7
ring periods sooner after its enable than the model, which the placement
takes up by moving the enable.

The fitted gain ratio of the all-behavioural loop lies below the 0.98 of the
small-signal product because the first error is 29 ps (0.76 rad) from the lock
point, where the ring's difference has flattened to about 76 % of its slope
times the phase. Each transistor block in the locked path lowers it further,
and in each case the difference lies in the first ten cycles, where the error
is more than 10 ps from lock. The gm_pump takes it to 0.85; its charge at the
pump bench's 20 ps late point is 12 % under its small-signal gm. The
ref_pulser leaves it at 0.855, with a gate of 3.97 ring periods against the
model's 4.00 and td 15 ps longer. The sampler takes it to 0.765, and the
transistor ring to 0.655. The overshoot past the final error stays between
4.7 and 5.4 ps up to step 6 and is 6.7 ps in step 7.

The final error is the sampler's lag, with the crossing ahead of the 50 %
point of ``sample``. The transistor pump moved it by 0.9 ps, the pulser by
1.3 ps, and the transistor sampler by -4.1 ps to -11.4 ps. With the transistor
ring it is -10.1 ps.

Step 7 and the loop bench
-------------------------

Step 7 is the whole transistor loop, as in the loop bench at tt, which settled
in 273 ns to -10.53 ps with an overshoot of 6.5 ps. Step 7 settled in 283 ns
to -10.08 ps with an overshoot of 6.7 ps. The loop bench's error falls by 6 ps
between its second and fourth cycles, when its helper pump is enabled, which
step 7 does not show. Its error sequence fits a gain ratio of 0.775 with the
same model, against 0.655 for step 7. The drop was the helper pump's enable
disturbing bias_n, and it is gone since the pump's current path stays idle
while disabled (Helper pump enable kicked the ring through the bias).

The drop from 0.765 to 0.655 with the transistor ring is not explained yet.
These were checked in scratch runs of the ring with its loads at a 4 ps step,
in the step 7 run and in its probes:

- The ring's gain for a 2 mV step of vctrl at 0.365 V is 1.370 GHz/V, as
  between the presets.
- After a step of vctrl the ring's frequency moves 6 % at once and the rest
  with a time constant of about 1 ns, which costs under 3° at the crossover.
- A regression of the step 7 ring's frequency in each reference cycle on the
  cycle's mean vctrl and error gives 1.18 GHz/V, against 1.372 GHz/V for the
  behavioural ring in step 6 by the same regression.
- At fixed vctrl the ring's frequency moves by 640 ppm between a 4.76 ps and
  a 4 ps step, and by 850 ppm when the source of vctrl adds a breakpoint every
  10 ps. The time grid thus sets part of the ring's frequency, and the
  sampling events change the grid once the reference runs.

Special cases
-------------

Step 7 runs at a 4 ps step, since at 4.76 ps it stopped at 261.6 ns with
"timestep too small". At 4 ps the transistor ring runs 640 ppm faster than at
4.76 ps, so its lock voltage at that step is 0.365 V, not the loop bench's
0.367 V, and the probes then read it within 1 ppm of 4.2 GHz. Step 4 stopped
in the same way at 4.76 ps before the top level's wire loads were added to the
deck, and ran through at 4.76 ps with them.

The all-behavioural deck costs 86 ms of CPU per simulated nanosecond. Each
transistor block adds its devices, so the CPU time grows from 2 minutes at
step 1 to 13 to 14 minutes at steps 4 to 6. Step 7 took 23.8 minutes, 3.35 s
per simulated nanosecond at 4 ps, against 16.4 minutes for the loop bench's
main run at 4.76 ps with the KLU solver in CI. Even 105 cycles, the fewest that settling and 20 more
cycles allow, would take about 22 minutes.

Failures met on the way
-----------------------

Each has a note among the design failures:

- *Kit flip-flop missing from the bring-up deck* (step 2).
- *No operating point with the helper blocks as transistors* (step 2).
- *Sampling instant scattered by the time step* (the all-behavioural loop).
- *Behavioural loop gain low after the fit* (the all-behavioural loop).
- *Transistor ring started off frequency in the bring-up deck* (step 7).
- *Bring-up runs aborted at the loop bench's time step* (steps 4 and 7).
- *Transistor ring frequency set by the time step* (step 7).
