Lock asserted with a dead sampler
=================================

With the sampler's gain at zero, lock was asserted after each capture and lost about 130 to 330 reference cycles later, and ``start_failed`` never followed because every lock cleared the attempt count.

When pull-in hands over, the helper has held the divided edge inside its narrow zone for 32 cycles, so its residual frequency error is small. At tt it moved the edge about 0.8 ps a cycle. With no sampler to hold the phase, the edge took longer than the 8 qualifying windows to leave the wide zone, and every window still counted 32.

The qualified capture is now confirmed for 12 more windows with lock low, and a loss during them is a failed attempt. With the sampler dead, each attempt now fails in confirmation, and ``start_failed`` follows after 3. This adds 384 reference cycles (1.28 us) to the cold start. Note that a helper that hands over with a still smaller residual error would need a longer confirmation, because the logic has no detector finer than the pfd's zones.

Seen in the logic bench, case sampler_gain_zero at tt (``python -m chobrel.logic``).
