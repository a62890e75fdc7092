Ring frequency spread too wide for the band bank
================================================

The first ring was starved lightly, with its starve gates at fixed voltages
(0.55 V on the nmos side). With the same sizes and a 100 fF load, it ran at
3.84 GHz at tt, 2.73 GHz at ss and 5.31 GHz at ff, a ratio of 1.95 between
the fast and slow corners before the capacitor spread. A 5-bit binary bank
whose top step stays under 3.6% spans at most about 2.1, so no band plan
could cover 3.6 to 4.8 GHz at both corners.

The cause is that a lightly starved ring runs at the speed of its devices,
which at ss are slow, hot and on the lower supply. The ring is now starved
from a reference current (bias share, CTAT share and control share) through
40:1 mirrors, and the inverters were sized to carry several times the starve
current, so the current sets the frequency. At a fixed reference current the
ring then runs within 12% of tt at every corner, and the spread
that remains comes from the bias current, the CTAT share and the capacitors.

Seen in scratch runs of a four-stage ring with ideal starve voltages at tt,
ss and ff.
