Pump compression beyond 0.5 V of input
======================================

The ring's sampled error for a 20 ps step is about 0.6 V, and the gain should
hold to about 0.8 V. The final pump gives 0.82 to 0.89 of its small-signal
gain at 0.6 V of held difference and 0.69 at 0.8 V. It gives 0.95 to 0.98 at
0.4 V.

At 0.8 V each held input lies within 0.05 V of a rail. On the low side the
input device's current falls toward zero, so its 1/gm grows against the leg
resistor. On the high side the source rises toward the drain, whose level the
pmos mirror diode sets 0.15 V below vdd, and the trim switch loses gate drive.
Doubling the mirror diodes raised the gain at 0.6 V by about 1 % at ss, and
moving the switches to the foot raised it to 0.90 at ss at the cost of three rows
of the pump bench. A 0.7 V supply leaves no room for a single input device on
each side to stay linear from rail to rail.

No fix is in place. At a 20 ps late ring the pump delivers 0.83 to 0.92 of its
small-signal charge, on top of the ring's own compression of its edge.

Seen in the pump static bench at tt, ss and ff, in the pump bench, and in
scratch DC sweeps from -0.8 to 0.8 V of input.
