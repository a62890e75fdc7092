Band steps uneven at the MSB
============================

With 3 fins of switch for each 3.3 fF unit, the band 15 to band 16 step was
3.4% while the least significant steps near band 31 were 2.3%. The bank's
bits did not add: with the MSB connected, each unit moved the period by 40%
more than with it disconnected.

The cause is the switch resistance. Its time constant with the unit
capacitor was about 8 ps, a sizable part of an edge, so a capacitor counted
for more when the edges were slow (many units connected) than when they were
fast. The switches now have 12 fins for each unit, and the two ways of
counting units agree within 3%. The off switches add about 3 fF to each
output.

Seen in a scratch sweep of bands 0, 1, 2, 4, 8, 15, 16, 24, 28, 30 and 31 at
tt with fixed loads.
