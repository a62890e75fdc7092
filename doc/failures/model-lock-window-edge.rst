Lock windows read on the divided edge
=====================================

The model's first cold start reached capture at every ratio but asserted lock only at N = 14 and one start offset. The windows were read on the reference edge, and in lock the sampler puts the divided edge on that same edge. The window that first saw it just before its end counted 33, every later window counted 32, and the running drift stayed at +1, so "no net drift" was never met.

In silicon the edge jitters across the boundary, so the counts would be 31 or 33 at random and the lock time would depend on noise.

The model now reads each window half a reference period after the reference edge (the `window_offset` argument of `cold_start`), where the divided edge never is in pull-in or capture. The lock rule then sees exact counts of 32, and every ratio and start offset locks. The logic must read its window counts the same way, for example on the falling edge of `ref_clk`.

Seen in scratch runs of `chobrel.model.cold_start` with a synthetic band table at N = 12, 14 and 16 and five start offsets.
