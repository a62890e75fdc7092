Ring still settling at the slow corner
======================================

At ss the loop bench's pre-run found the ring 7 % off the frequency that the band search had measured, and the control voltage search failed. In band 29 the ring's period falls from 238 ps at 5.6 ns to 218.8 ps at 8.3 ns and comes within 0.01 % of its final 218.3 ps only at 10.9 ns. The slow settling was not traced to a node. The likely cause is the starve lines, each of which carries the gates of eight 520-fin devices and 100 fF and is charged by ring_control's diode current, lowest at ss and 125 °C. The band search had measured between 5 and 7 ns.

The band search runs now last 11 ns and measure over the last 2 ns, and the pre-runs measure between 10.8 and 13.8 ns, after the ring's enable at 0.1 ns. The start-up figure of the oscillator (``vco_start``) is not changed by this, since it allows 64 reference cycles.

Seen in the loop bench at ss, and in a 24 ns ring run at ss, band 29.
