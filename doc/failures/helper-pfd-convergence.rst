Pfd transient five times slower at 125 C
========================================

The pfd bench took 313 s of CPU at ss against 34 s at tt. Newton needed 11.7
iterations for each accepted time point at ss and 2.3 at tt. The tt models
at 125 C behave like ss, so temperature is the cause, not the process corner.

The slow convergence appears only with the kit flip-flops' extracted netlist.
With the CDL netlist of the same cell, the deck takes 2.2 iterations a point
at 125 C. The branch-current test at the default ``abstol`` of 1 pA is what
fails to settle. Looser ``reltol``, ``vntol`` and ``gmin`` did not help.

The pfd bench sets ``abstol=1e-11``. It now takes 27 s at ss, and every
figure moved by less than 0.01 ps. A loop deck that holds the pfd will need
the same option at ss.

Seen in scratch runs of the pfd bench with ``.options acct`` at tt, ss and
tt at 125 C.
