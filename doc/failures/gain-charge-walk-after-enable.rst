Charge run walking off its levels after the ring's enable
=========================================================

On the split-starving cells the gain bench at ff stopped with "charge curve
spans -30.0 to 84.2 ps, short of +/-40 ps", and its ring step fitted poles
of 0.012 and 0.012 ns where the first ring had 0.131 and 0.658 ns.

The cause is the stage enable. The charge deck with no reference edge, run
to 60 ns with the lines saved (one run each at tt, ss and ff, band 17 at
0.354 V), shows the tuning lines settle within 2 ns but the fixed lines
move on for tens of nanoseconds. A 3 ns run at ff with the lines held at
their enabled operating point until the enable shows why: within 0.4 ns of
``en`` rising, ``fix_n`` jumps by about +0.2 mV and ``fix_p`` by -0.23 mV,
as the starving drains leave the rails, and both then return to the values
that the enabled ring's operating point gives (355.129 and 335.947 mV at
ff, against 355.133 and 335.943 mV after 58 ns of running) through the line
diodes and their 20 pF, with about 13 ns at ff and 22 ns at tt. With both
lines held by sources the ring keeps its period to 1e-5. The ring slows by
1.8e-3 at ff, 1.1e-3 at tt and 4e-4 at ss from 9.5 ns on.

The charge run placed its edges from the ring's period just before its
first edge. With the period still falling the edges walked late, up to
62 ps at ff over the run's 19 cycles from 9.5 ns and still 17 ps from
21.5 ns, so the +/-55 ps levels landed at -30 and +84 ps. The ring step
continued a line through its steady crossings past the step, and the
drift's fall of 1 to 2 ps over the response took most of the lag. The
whole loop deck saw the same drift as a slow frequency step inside its
phase step: at ss it read ``step_error_pct`` 87.2 %, the transistor loop
settling without the model's overshoot (``signoff sim
signoff/chobrel.toml loop --corner ss`` on the tree of 4d3494f).

Fixes, in the benches:

- ``chobrel.charge.settled_lines`` measures each line's running value
  (an operating point with ``en`` high) and the enable's kick (a 1.7 ns run
  from the usual operating point). The charge deck and the whole loop deck
  hold each line, by ``.ic``, at its running value less its kick, so the
  ring starts from its enable edge with its lines where a long run leaves
  them. Where either run fails, the bench says so and the lines start from
  the disabled ring's operating point.
- ``chobrel.charge`` still places a first pass again where any edge lands
  more than 5 ps from its level, each edge aimed off by its own miss. The
  deck and its start are the same in both passes, so a drift repeats.
- ``chobrel.ring_poles`` runs the same step deck with vctrl held and takes
  each lead against the held run's crossing, and reads both frequencies
  over the same last window.

Rejected on the way: an operating point with ``en`` high and the first
stage held 8 to 50 mV off half the supply, which starts the ring at once
with its lines at their running values, found no operating point at ff
(8 and 20 mV) and at tt (50 mV), on the enable inverters' outputs.

The kick is the circuit's: a ring enabled from standby runs up to 0.2 %
off for some 50 ns. It stays open in the pending list (``enable_line_kick``).

Seen in ``signoff sim signoff/chobrel.toml gain --corner ff`` on the tree
of ef5b820, in the 60 ns runs of its charge deck at tt, ss and ff, and in
the loop bench at ss on the tree of 4d3494f.
