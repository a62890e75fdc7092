Held difference drift with center-tapped weights
================================================

A first ``gm_pump`` with one input pair shared by every weight gave each
weight three devices: a switch from each pair source to its resistor half and
one tail at the center tap. At ff the held difference moved by 1.05 mV over a
reference period, over the 1 mV limit, and by 2.2 mV with a 0.33 V input.

The tail current crossed half of each resistor, so the tails sat at 0.11 V
and left saturation on the low side of a large input. That half of the pair
then carried almost no current and settled for several nanoseconds, and its
source and drain pulled the held node through the gate capacitance of the
32-fin input device.

Each weight now has two tails, one at each end of its resistor, and the
switches sit between the pair sources and the tails. No tail current crosses
a resistor, the tails keep about 0.1 V at the low side, and the drift is
0.43 mV at tt, 0.51 mV at ss and 0.57 mV at ff.

Seen in the pump bench at ff, and in a scratch transient of the pump's inner
nodes at ff.
