Benches that expect the ring settled within a few nanoseconds
=============================================================

With the filter on bias_n in ring_control (attempts 3b and 4 of the random
jitter note), the noise bench gives no figure at tt and ss, and the gain and
loop benches give none at tt. Two runs in these benches assume that the ring
settles within a few nanoseconds, which held for the unfiltered cell and no
longer does.

========================= ========================================================= ==========================
run                       assumption                                                failed at
========================= ========================================================= ==========================
kicked run (``kicks.sp``) the ring is settled 6 ns after the supply ramps from zero noise at tt and ss (3b, 4)
charge pre-run            the period is steady to 1e-4 by 13.5 ns after en rises    noise at tt and ff (3b),
                                                                                    gain and loop at tt (4)
========================= ========================================================= ==========================

The kicked run ramps the supply with the bias enabled, so the bias core must
charge the 0.5 pF filter capacitor through the bypass from its own 10 uA. At
tt bias_n is at 0.25 V after 6 ns and 0.33 V after 23 ns against 0.37 V, and
the ring runs 1.2 to 1.7 times its final period while it is kicked. The
bench stops with "no settled crossing follows the kick".

The charge pre-run starts with the bias running and the filter capacitor
charged, so the ring starts fast. When en rises, though, the sink node of
ring_control steps from 0 to about 0.3 V, and N4 couples about 0.3 mV into
bias_n and the filter capacitor together (attempt 3b at tt). The bias core then restores the
pair with a time constant of about 5 ns, where it restored bias_n alone in
well under 1 ns before. The ring's period falls from 239.3 ps at 4 ns to
238.74 ps at 12 ns, still 450 ppm between 10 and 12 ns, and the pre-run
gives up at 13.5 ns.

The gain bench measures the detector through the same pre-run, and the loop
bench reads the ring's frequency from 10.5 to 13.5 ns and places the
reference edges from it, so both share the hazard. Moving the first edge to
25.5 ns is enough for the noise bench's nine cycles but not for the fifteen
of the gain and loop benches. On the candidate cell at tt the ring's period still falls from
238.23 ps at 25 ns to 238.05 ps at 70 ns (760 ppm), so the errors placed
at -55 and +55 ps land at -68.7 and 35.3 ps, and the bench stops with its
charge curve short of +/-40 ps. The two benches therefore need their charge
curves placed later still, or after the bypass has opened, and neither is
tried yet.

At ff the candidate cell (attempt 4) passes both runs as the bench stands, and
the bench gives 2.88 ps at N = 12 there. Its kicks still fall while the bias
settles, so the ring's share reads 0.72 ps against 0.58 ps with the kicks
moved later.

Neither assumption is a property of the design, whose start-up row allows
213 ns. Moving the kicks to 70 ns (``KICK_START``) and the first reference
edge to 25.5 ns, with its latest at 35.5 ns (``FIRST_EDGE``,
``FIRST_EDGE_LATEST``), lets the noise bench run through at tt, ss and ff,
in 5.9, 5.7 and 11.3 CPU minutes, where it took about 3 at tt before. The
figures of the random jitter note come from a copy of the tree with those
three constants changed. The benches themselves are not changed, and the candidate never went into the
cell. Its patch was kept in ``doc/candidates/`` until the split-starving ring_control, whose filter sits on a
small mirror's gate with its own bypass during the sequencer's bias step, replaced it; the patch was then
removed.

Seen in ``signoff sim signoff/chobrel.toml noise`` at tt, ss and ff on
attempts 3b and 4, in the same command at tt on attempt 3b with only the kicks
moved, and in the same command at tt, ss and ff on attempt 4 with all three
constants changed. The gain and loop benches failed in ``signoff sim
signoff/chobrel.toml gain --corner tt`` and ``loop --corner tt`` on attempt 4,
and both again in the copy with the three constants changed (charge curves
from -68.7 to 35.3 ps and from -70.2 to 34.0 ps).
