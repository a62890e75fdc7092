Ring frequency read low by the largest time step
================================================

The loaded ring reads slower as the largest time step grows. With trap
integration the error is close to 5 (h·f)², where h is the largest step and
f the ring's frequency, so it is set by the number of steps in each cycle.
The band ends at tt were run with their real loads at three steps, each
measured over the last 2 ns of an 8 ns segment.

.. list-table::
   :header-rows: 1

   * - band, vctrl
     - 4.76 ps (GHz)
     - 3 ps (GHz)
     - 1 ps (GHz)
     - 4.76 against 3 ps
     - 3 against 1 ps
   * - 0, 2/7 of vdd
     - 2.751366
     - 2.753295
     - 2.753504
     - -701 ppm
     - -76 ppm
   * - 0, 5/7 of vdd
     - 3.044187
     - 3.046630
     - 3.047428
     - -802 ppm
     - -262 ppm
   * - 31, 2/7 of vdd
     - 5.506274
     - 5.516913
     - 5.525735
     - -1928 ppm
     - -1597 ppm
   * - 31, 5/7 of vdd
     - 6.073317
     - 6.088712
     - 6.100880
     - -2528 ppm
     - -1994 ppm

Inside the locked range (3.6 to 4.8 GHz) the 4.76 ps step reads the ring
about 0.2 % to 0.3 % slow, and 3 ps about 0.1 %. With a tuning gain near
1.4 GHz/V at tt, the printed lock voltage then lies 2 to 3 % of the control
range above the one that a converged run would give, and the 3 ps step
would leave about 1 %. The 640 ppm that the bring-up found between 4 ps and
4.76 ps at 4.2 GHz follows the same law.

Every bench keeps one rule, ``chobrel.deck.max_step``: 4.76 ps (50 steps a
4.2 GHz cycle) at 0 °C and above, and 3 ps below, which the kit needs there.
A 3 ps step at every corner would cost about 28 % more CPU on each ring
deck, which the loop deck cannot afford, and would not remove the bias
either. Because every bench at a corner uses the same step, a band and lock
voltage found by one bench hold for the others at that corner. The osc
bench prints its step as ``max_step_ps``. You should read its lock voltages
as 2 to 3 points of the control range high at tt, which matters only at
``control_low``, and its ``f_high_ghz`` as about 0.45 % low at tt.

Seen in runs of the band-end segments through ``Bench.ring_segments`` at tt
with 4.76, 3 and 1 ps largest steps.
