CPU-time projection stopped the typical corner in CI
====================================================

The first form of the bench projected the corner's CPU time from the CPU seconds that its last pre-run took. In a whole sign-off run, with eight benches at once on eight cores, the two tt pre-runs took 79 s and 58 s of transient time by ngspice's own account, against 34 s and 38 s in a run beside two other loop runs, with the same 13,045 and 13,072 Newton iterations. The projection read 32.0 minutes, and the bench stopped the tt corner before its main run, so ``lock_typical`` had no figure.

The bench now counts device evaluations (Newton iterations times the transistors that each deck places) and converts them with one fixed cost per evaluation, taken from the tt main run. The counts are the same on a quiet and a busy machine. In the next whole sign-off run they projected 22.2 minutes at tt, 20.7 at ss and 32.6 at ff, and the tt and ss corners ran to the end with the same figures as before.

Seen in a whole sign-off run of a clean clone.
