Dump node runaway
=================

While the gate was low, the pump's dump node rose from vctrl to 0.6 V. When
the gate opened, the output node's charge ran into vctrl as a 4 to 6 uA spike.
Later, with a 4 uA follower, the charge at code 31 for a 20 ps error at ff was
2.00 times the charge at code 16, 3 % over the code ratio.

The follower that holds the dump node at vctrl had a 1.6 uA tail. It could
not sink the 2.3 uA that the pump dumped for a 20 ps error, so the node drifted
until the pump's output devices left saturation. At code 31 the same happened
with the 4 uA tail, and the extra charge at each gate edge grew faster than
the code.

The follower is now an nmos pair with a 20 uA tail from ``tail_bias``, whose
diode side is the dump node and is loaded by a 10 uA pfet copy of the pump's
reference. It takes or gives 10 uA, twice the pump's output at code 31. A
35 kOhm resistor load was tried first. It left dump up to 66 mV from vctrl at
ff, and at ss it can give only 4.5 uA at the top of the control range. The
dump node now sits within 35 mV of vctrl at zero input, and the ratio of the
charges at codes 31 and 16 is within 1.3 % of 31/16 at every corner.

Seen in scratch runs of the sampler, pump and pulser at tt, in the pump bench
at ff, and in a scratch operating point of the pump across the control range.

The 10 uA pfet load was later replaced by a mirror of the pair's input side,
because the fixed load left the dump node up to 40 mV from vctrl at the bottom
of the control range (Dump node off vctrl at the ends of the control range).
