Loop gain five times too high
=============================

The first closed transistor loop at tt rang from the first reference cycle. The timing error went from 18 ps to 117 ps and back to -48 ps within ten cycles, the ring slipped two cycles, and the helper fired once.

The pump had been sized for the plan's first cut, 0.4 V/rad and 0.84 GHz/V. The ring measured 1.14 V/rad at the rising crossing of out_p - out_n and 1.37 GHz/V, so the loop gain at trim code 16 was about 4.7 times the plan's, and the crossover lay beyond the filter's high-frequency pole.

A run with trim code 3 settled with the plan's dynamics. The pump's gm at code 16 was then cut from 8.9 to 1.87 uA/V, and the gain step's constant became 1.41 GHz/V, so code 16 gives the plan's loop gain at tt.

Seen in the loop bench at tt, first with trim 16 and then in a scratch run with trim 3.
