Lock asserted with a dead sampler
=================================

A cold start in the model with the sampler's charge scaled by 1e-6 asserted lock for 12 of 16 pull-in start offsets at N = 14. Pull-in hands over after a window of 32 cycles in which the helper stayed quiet inside the narrow zone (63 ps), and the helper left a drift between 0.23 and 2.8 ps a cycle. Below about 1.7 ps a cycle the divided edge does not leave the 500 ps wide zone within the eight lock windows, so no qualified pulse sets `fired` and every window counts 32.

The sequencer now holds a qualified capture for 12 more windows with lock low before it asserts lock. With that confirmation a drift below about 0.7 ps a cycle still goes unseen. In the model, with the pump curve compressed as at tt, a dead sampler still reached lock at 13, 9 and 8 of 16 start offsets at N = 12, 14 and 16, with drifts of 0.23 to 0.77 ps a cycle. A working sampler locked at every offset, in at most 8.41 us.

The lock is lost later, when the edge reaches the wide zone and `fired` is set, so the sequencer searches again. A dead or badly mistrimmed sampler can therefore show lock for a few microseconds after each search.

This is not fixed. A charge of 60 fC from `fll_pump` into vctrl at the start of capture was tried in a scratch copy of the model, to give the rule a drift that it can see. It jumps vctrl by about 40 mV before C1 takes the charge, so capture with a working sampler also fired, at all 16 offsets at N = 12, and it is no fix as sized. Two quiet windows before the hand-over did not help either. The test of this case is kept as a listed miss.

Seen in `test_cold_start_with_a_dead_sampler_stays_unlocked` (synthetic band table, 20 uA helper currents, 63 ps and 500 ps zones).
