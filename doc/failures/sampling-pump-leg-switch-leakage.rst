Unused legs leaking at 125 C
============================

With 20 nm lvt trim switches at the source of each leg, gm at code 1 was 16 %
above a sixteenth of gm at code 16 at ss. Codes 8 to 31 were within 1.6 %.
Rvt switches of the same size cut the error but compressed the high side, so
gm at 0.6 V of input fell to 0.78 of its small-signal value at tt.

At 125 C the off switches of the unused legs leak from the source node, which
sits about 0.3 V above the leg. An off lvt fin passes 1.8 nA there with no
gate voltage, so at code 1 the 30 fins of unused switches pass a current
comparable with the live leg's 33 nA. The input device's 1/gm shrinks and gm
rises. An rvt switch has so little gate drive when its source is near
0.55 V that it starves the high side.

The switches are lvt with 40 nm channels. The longer channel cuts the leakage
that the drain voltage induces, which only the off switches see. The worst
code is within 2.0 % at ss and 2.3 % at tt and ff, and gm at 0.6 V of input
is 0.82 of its small-signal value at ss.

Seen in scratch DC sweeps of gm against trim code at ss, tt and ff, and in
the pump static bench.
