No operating point for the noise bench at ff
============================================

At ff and -40 C the noise bench gave no jitter figure. The kicked run, which holds two copies of the bias, oscillator and loads with the rings disabled, stopped with "timestep too small" after gmin stepping, true gmin stepping and source stepping had all failed. The same operating point with one copy, as the band table places it, solved.

The cause is the nodes of the stopped rings that only leakage defines, which at -40 C leave the matrix close to singular, as in the disabled ring's own operating point. With the kicked run mended, the frozen bias points of the ``.noise`` decks failed in turn. Those decks find their operating point by source stepping alone (``noopiter gminsteps=0``), which is fast at tt and ss but does not converge at ff and -40 C.

The kicked run now ramps the supply from zero over 0.1 ns and enables both rings at 0.2 ns, so its operating point is the all-zero state. Below 0 C the ``.noise`` decks use gmin stepping (``noopiter itl1=1000``), which solved every one of the 128 ring sweeps at ff in 39 CPU seconds. Above 0 C they keep source stepping.

Seen in ``signoff sim signoff/chobrel.toml noise --corner ff``, first in ``kicks.sp`` and then in ``ring_noise.sp``, and in scratch operating points of the ``.noise`` deck at tt, ss and ff.
