Charge run walking off its levels after the ring's enable
=========================================================

On the split-starving cells the gain bench at ff stopped with "charge curve
spans -30.0 to 84.2 ps, short of +/-40 ps", and its ring step fitted poles
of 0.012 and 0.012 ns where the first ring had 0.131 and 0.658 ns.

The cause is a slow drift of the ring after ``en`` rises. The charge deck
with no reference edge, run to 60 ns and with the fixed and tuning lines
saved (one run each at tt, ss and ff, band 17 at 0.354 V), shows the
tuning lines settle within 2 ns but the fixed lines move on for tens of
nanoseconds. At ff ``fix_n`` falls by 0.17 mV and ``fix_p`` rises by
0.19 mV, with a time constant near 13 ns; at tt by 0.12 and 0.16 mV,
near 22 ns; at ss by 0.07 and 0.11 mV, slower still. The lines start at
their operating point and move away smoothly, so this is a change of the
current that the lines carry once the ring runs (the gate current of
3640 fins a line with their drains off the rail), brought in through the
line diodes and their 20 pF, more than a charge step at the enable. The
ring slows by 1.8e-3 at ff, 1.1e-3 at tt and 4e-4 at ss from 9.5 ns on.

The charge run places its edges from the ring's period just before its
first edge. With the period still falling, the edges walk late, up to
62 ps at ff over the run's 19 cycles from 9.5 ns, and still 17 ps from
21.5 ns, so the +/-55 ps levels landed at -30 and +84 ps. The ring step
continued a line through its steady crossings past the step, and the
drift's fall of 1 to 2 ps over the response took most of the 4 ps lag.

Waiting out five time constants would double every charge run. The fix
is in the benches:

- ``chobrel.charge`` places a first pass again where any edge lands more
  than 5 ps from its level, each edge aimed off by its own miss. The deck
  and its start are the same in both passes, so the drift repeats.
- ``chobrel.ring_poles`` runs the same step deck with vctrl held and takes
  each lead against the held run's crossing, so the drift falls out of the
  leads, and reads both frequencies over the same last window.

The drift is the circuit's: a relock after ``en`` rises sees the ring
slow by up to 0.2 % over some 50 ns. A faster line driver costs power or
noise, and this is not changed in the cells.

Seen in ``signoff sim signoff/chobrel.toml gain --corner ff`` on the tree
of ef5b820, and in the 60 ns runs of its charge deck at tt, ss and ff.
