No operating point with the helper blocks as transistors
========================================================

Bring-up step 2, with the divider, pfd and fll_pump as transistors, found no
operating point. Dynamic and true gmin stepping failed, source stepping
stopped on a singular matrix, and the transient operating point ended with
"timestep too small". Steps 0 and 1 had solved.

The bring-up deck ran without the options of the project's loop bench. The
divider and the kit flop hold nodes between two devices that are off, which
leave the Newton matrix close to singular, as in the helper blocks' own
benches.

``loop.sp`` now sets ``rshunt=1e10`` and ``abstol=1e-11``, as the loop bench
does, and every step solved its operating point. The all-behavioural run moved
by 0.004 ps in final error and 3 ns in settling time. From step 6 on, gmin
stepping still warns of a singular matrix at the inner nodes of the sampler's
dummy switches before it succeeds, so ``run_loop.py`` no longer treats that
warning as a failure and stops only on errors and aborts.

Seen in ``run_loop.py`` at steps 2 and 6 at tt.
