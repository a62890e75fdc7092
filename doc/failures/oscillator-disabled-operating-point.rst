Operating point of the disabled ring diverges at ff
===================================================

With en low, the operating point of the oscillator with its bias failed at
ff and -40 C in 4 of 36 cases (bands 0 and 16, vctrl 0.2 to 0.4 V). Newton
iteration, gmin stepping, source stepping and the transient ramp all failed,
and the last node voltages were NaN. ``noopiter`` rescued those cases but
failed one other case in a grid of 147.

The cause is the nodes that only leakage defines while the ring is stopped:
the rail nodes between an off starve device and an off inverter device, and
the bank nodes behind off switches. At -40 C their leakage is femtoamps.
The oscillator benches set ``.options rshunt=1e12``, which solved all 147
operating points of the grid (three corners, bands 0, 1, 7, 15, 16, 24 and
31, vctrl 0.2 to 0.5 V). The shunts leak 0.7 pA a node and do not move the
frequency. A deck that starts the oscillator from an operating point needs
the same option.

Seen in scratch operating-point runs of bias and vco with en low at every
corner.
