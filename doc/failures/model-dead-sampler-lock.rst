Lock asserted with a dead sampler
=================================

A cold start in the model with the sampler's charge scaled by 1e-6 asserted lock for 12 of 16 pull-in start offsets at N = 14. Pull-in hands over after a window of 32 cycles in which the helper stayed quiet inside the narrow zone (63 ps), and the helper left a drift between 0.23 and 2.8 ps a cycle. Below about 1.7 ps a cycle the divided edge does not leave the 500 ps wide zone within the eight lock windows, so no qualified pulse sets `fired` and every window counts 32.

The lock is lost later, when the edge reaches the wide zone and `fired` is set, so the sequencer searches again. A dead or badly mistrimmed sampler can therefore show lock for a few microseconds after each search.

This is not fixed. A fix must give the rule a drift it can see, for example a fixed kick from `fll_pump` at the start of capture that a working sampler absorbs and that carries the edge out of the wide zone within 256 cycles when the sampler is dead (about 5 ps a cycle, against the residual drifts above). The test of this case is kept as a listed miss.

Seen in `test_cold_start_with_a_dead_sampler_stays_unlocked` (synthetic band table, 20 uA helper currents, 63 ps and 500 ps zones).
