Trim switches at the foot
=========================

With the trim switches moved from the input device's source to the foot of
each leg, as rvt devices, the pump bench missed three rows. The code 8 charge
ratio was 0.526 at ff, the held difference drooped 1.23 mV at ff, and the
charge sunk for an early ring was 0.199 fC at ss. The same pump had better DC
figures than the final one, with 0.91 of its small-signal gain at 0.6 V of
input.

With full gate drive the switches no longer limit the high side, and the
mirror diode's drop sets the compression instead. That drop grows with the
leg current, so at the -0.57 V held difference of a late ring code 16
compressed more than code 8 and less than code 31. A DC sweep at -0.56 V gave
ratios of 0.509 and 1.893 against 0.495 and 1.933 for switches at the source.

The switches sit between the input device's source and the leg resistor, as
lvt devices with 40 nm channels. The code 8 ratio is 0.496 to 0.515 at tt, ss
and ff.

Seen in the pump bench at tt, ss and ff, and in scratch DC sweeps of both
arrangements at tt and ff.
