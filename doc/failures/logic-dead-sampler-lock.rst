Lock asserted with a dead sampler
=================================

With the sampler's gain at zero, lock was asserted after each capture and lost about 130 to 330 reference cycles later, and ``start_failed`` never followed because every lock cleared the attempt count.

When pull-in hands over, the helper has held the divided edge inside its narrow zone for 32 cycles, so its residual frequency error is small. At tt and N = 14 it moved the edge about 0.8 ps a cycle. With no sampler to hold the phase, the edge took longer than the 8 qualifying windows to leave the wide zone, and every window still counted 32.

The qualified capture is now confirmed for 12 more windows with lock low, and a loss during them is a failed attempt. This adds 384 reference cycles (1.28 us) to the cold start. At tt and N = 14 each attempt now fails in confirmation, and ``start_failed`` follows after 3.

The fix is partial. The logic bench's lock sweep (``python -m chobrel.logic sweep``, plant model) runs the dead sampler at tt, ss and ff, N = 12, 14 and 16, with both signs of the pump's offset current. Lock is still asserted in 11 of the 18 runs. In a copy of the RTL without the confirmation it was asserted in 17. The drift left by the helper over the first 200 cycles of capture ranged from -1.34 to +2.56 ps a cycle, and in the runs that still lock it was as small as 0.06 ps a cycle. Three of the missed runs stay in the logic bench as listed misses (sampler_gain_zero_tt_12, _ss_12 and _ff_14).

Pull-in now hands over only after the helper has been quiet for two windows (see "Cold start slips out of the wide zone at ss"). The helper then leaves less drift, and lock is asserted in 15 of the 18 dead runs instead of 11. The four runs that change are ss with N = 14 and 16. With one quiet window every attempt handed over at 2.1 to 2.5 ps a cycle, the divided edge went out to 886 to 1008 ps against the 695 ps wide zone, and ``start_failed`` followed. With two, N = 16 hands over at 0.28 ps a cycle and locks at once. N = 14 still hands over at 2.47 ps a cycle on its first attempt, which fails, and its second attempt hands over at 0.32 ps a cycle and locks. A drift that large is one that a working sampler with a compressed pump cannot take out either, so it is not kept to catch a dead sampler. The three listed misses assert lock as before, with the divided edge out to 468 ps at tt (N = 12, 464 ps with one window) and 654 ps at ss (N = 12, 611 ps). At ff with N = 14 the first attempt reaches 362 ps against the 357 ps wide zone and fails, and the second locks, with either rule. These figures come from the lock sweep with ``quiet`` at 1 and 2, on the plant model.

Why no handover test closes it
------------------------------

A handover test that only a working sampler passes was sought, and none fits the specification's 10 us cold start with the present pfd and helper. The logic sees the phase only through ``fired``, which tells whether the divided edge lies outside the narrow or the wide zone but not on which side. Note the following:

- A test that only watches cannot tell a dead sampler whose residual drift is near zero from a working one, because in both the divided edge stands still. A longer watch only narrows the drift that goes unseen.
- A hold in the narrow zone with the helper's pump off fails working samplers. The sampler's lock point lies up to half a ring period from where the helper parks the divided edge (R3), and the lock cases place it 0.25 and 0.45 ring periods away, which is 52 to 125 ps against a narrow zone of 44 to 88 ps.
- A known kick must move a dead sampler's edge out of the wide zone, yet a working sampler must remove it without slipping. The compressed pump gives at most about 0.9 fC a cycle, so a working sampler takes out about 2 ps a cycle of drift and slips beyond that (see "Capture slips at the drift the hand-over admits"). The sign of the residual drift is unknown, so the kick must be tried both ways. With Zw and Zn the wide and narrow zones, that takes about (2.3 Zw + Zn) / (2 ps) reference cycles. That is 625 cycles at tt (509 ps wide zone) and 854 at ss (695 ps). Added to the 2157 cycles of the ss sequence without confirmation, it gives 3011 cycles (10.04 us).
- Phase kicks, such as a band held one step up for one reference cycle, are no help. The sampler cannot tell one ring cycle from the next, so a working sampler returns to the nearest lock point and the divided edge keeps the kick, as it does with a dead sampler.
- The logic has no small charge source of known size. A reference period of helper current is about 60 fC, and a preset pulse moves vctrl by 10 to 20 % of its distance to the ladder level, both far beyond what a working sampler can absorb.

R4 therefore stays open on the logic's side. Closing it needs a change to the architecture, for example a pfd output that tells the logic on which side the divided edge lies, or a divided edge placed within the narrow zone of the sampler's lock point, so that a test against the narrow zone can be used.

Seen in the logic bench, cases sampler_gain_zero and sampler_gain_zero_tt_12, _ss_12 and _ff_14 (``python -m chobrel.logic``), and in its lock sweep.
