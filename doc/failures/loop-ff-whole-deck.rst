Whole deck at ff over the corner's CPU time
===========================================

With the model's own charge run added, the whole transistor deck at ff projected 33.6 CPU minutes by its device evaluations, over the 30 minutes that the specification allows a corner. The 3 ps step that the kit needs at -40 °C makes each simulated nanosecond cost about 1.6 times what it costs at 4.76 ps, and the charge run takes about 3 minutes there. Searching the bands in one ring run through many segments and dropping the edge checks saved less than the charge run costs.

The bench now takes the specification's two-run form wherever the whole deck projects over 30 minutes: a settling run with the behavioural oscillator, divider and prescaler fitted to the corner's own transistor runs, then ten reference cycles on transistors alone, started next to lock. ``make loop-ff-whole`` still runs the whole deck at ff outside CI.

Seen in the loop bench at ff (the projection) and tt (22.7 minutes, under the limit).
