Bias start finds no operating point at ss and -40 °C
=====================================================

In ``make crossings`` on a clean clone of 59307de the ``bias_start`` bench
at the ss_cold crossing (slow transistors, 0.665 V, -40 °C) stopped before
its transient: dynamic and true gmin stepping, source stepping and the
transient operating point all failed, so ``bias_settling`` has no figure
there. With the first ring's bias the same crossing settled in 7.88 ns
(``make crossings`` on 5c56288), and the sign-off corners (tt, ss at 125 °C,
ff at -40 °C) still give a figure.

Cause: not traced. Which change between 5c56288 and 59307de moved the
operating point was not looked for; only the one run above was made.

Fix: none yet. The case stands in the pending list as
``crossing_bias_start``; a nodeset or a start-up path that gives Newton's
method a starting point at the cold, slow crossing is the first thing to
try.
