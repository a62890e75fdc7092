Start-up run aborted at ff with a 3 ps step
===========================================

The start-up deck of the candidate bias filter runs for 240 ns, so that it
reads the final period after the filter's bypass has opened. With a 3 ps step and 1 aF on
every node it ran through at tt (56.3 ns, 3.1 CPU minutes), but at ff it
stopped at 3.3 ns with "timestep too small" on vctrl. A 2.5 ps step, gear
integration, ``xmu`` of 0.45 and 0.3, 10 aF on every node, a 1 GOhm shunt, a
1 ps print step with ``reltol=3e-4`` and the loop filter's 1.44 pF on vctrl
each moved the abort to between 3.3 and 8.7 ns, and none removed it. Attempt
3b of the random jitter note, with half the width in ring_control, stopped
the same way at 3.0 ns.

The candidate deck takes a 2 ps step at every corner. It reads the final frequency
0.011 % below a 1 ps run at tt and gives the same start, but it takes about
5 CPU minutes a corner against a target of 3.

Seen in ``signoff sim signoff/chobrel.toml vco_start --corner ff`` with the candidate applied, and in
scratch copies of its deck at ff and tt.
