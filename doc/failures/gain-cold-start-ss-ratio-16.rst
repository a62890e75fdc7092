Cold start at ss and N = 16 restarts on the split-starving ring
===============================================================

In the whole sign-off of 204c23c the gain bench's model cold start at ss
locked at N = 12 to 15 in 8.20 to 8.73 us, but at N = 16 one of the 16
pull-in start offsets ended with the pfd firing in capture, so the logic
starts again from bias and the slowest start takes 15.12 us against
10 us. The first ring locked every ratio at ss in 8.52 to 8.84 us.

Cause
-----

The gain bench now keeps the cold start's inputs (``cold_start_inputs.pickle``
in its run folder), and the start was walked again from those of
``signoff sim signoff/chobrel.toml gain --corner ss`` on the tree of 9b3ca97.
The failing start offset (10 of 16) leaves the helper's pull-in with the
divided edge still drifting about 2.7 ps a cycle. It crosses the 89.6 ps
narrow zone from +90 to -85 ps without a helper pulse in 64 cycles, which
is the two quiet windows that the hand-over waits for, so pull-in hands
over with that drift. The sampler's pump, compressed to a plateau of about
0.7 fC a cycle, does not take it out before the edge slips: capture carries
it from -85 ps to -684 ps in 256 cycles, past the 677 ps wide zone, and
``fired`` ends the attempt. The neighbouring offset 9 crossed the zone more
slowly, the helper fired on the far side and pushed the edge back, and it
locked. A hand-over after two windows admits up to 2 Zn / 64 = 2.8 ps a
cycle at ss, which the first ring's capture could absorb and this one's
cannot.

Fix
---

The pull-in now waits for three quiet windows (``QUIET_WINDOWS_DEFAULT`` in
the logic's package, the reset value of ``CONTROL.quiet``, and
``chobrel.counting.QUIET_WINDOWS`` in the model), which admits 1.87 ps a
cycle. Walked again from the stored inputs of the gain bench at tt, ss and
ff (tree of 9b3ca97), every start offset of every ratio locks at the first
attempt: at most 8.73 us at tt, 9.05 us at ss (N = 12) and 8.84 us at ff,
where two windows gave 8.52, 15.12 and 8.41 us. The extra window costs 32
reference cycles (0.11 us) where pull-in ends on the first chance. The
logic bench's lock sweep with three windows asserts lock with a working
sampler in 2556 to 2724 reference cycles (8.52 to 9.08 us) and with a
dead sampler in 13 of 18 runs, where two windows gave 2520 to 2688 cycles
and 14 of 18.
