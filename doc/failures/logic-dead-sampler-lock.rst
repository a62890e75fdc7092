Lock asserted with a dead sampler
=================================

With the sampler's gain at zero, lock was asserted after each capture and lost about 130 to 330 reference cycles later, and ``start_failed`` never followed because every lock cleared the attempt count.

When pull-in hands over, the helper has held the divided edge inside its narrow zone for 32 cycles, so its residual frequency error is small. At tt and N = 14 it moved the edge about 0.8 ps a cycle. With no sampler to hold the phase, the edge took longer than the 8 qualifying windows to leave the wide zone, and every window still counted 32.

The qualified capture is now confirmed for 12 more windows with lock low, and a loss during them is a failed attempt. This adds 384 reference cycles (1.28 us) to the cold start. At tt and N = 14 each attempt now fails in confirmation, and ``start_failed`` follows after 3.

The fix is partial. A scratch sweep of the dead sampler over tt, ss and ff, N = 12, 14 and 16 and both signs of the pump's offset current caught it in 7 of the 18 runs. In the other 11 the residual error was too small for the edge to reach the wide zone within the confirmation, and lock was asserted. The logic has no detector finer than the pfd's zones, so no confirmation that fits the 10 us cold start can catch every case. Three of the missed runs stay in the logic bench as listed misses, and R4 stays open until the sequence gives the sampler a test it can fail, for example a known frequency offset at handover that only a working sampler removes.

Seen in the logic bench, cases sampler_gain_zero and sampler_gain_zero_tt_12, _ss_12 and _ff_14 (``python -m chobrel.logic``), and in the scratch sweep run the same way.
