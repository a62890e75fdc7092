Narrow dead zone out of range once wire loads were added
========================================================

The first qualifier formed each excess pulse with a nor gate, drove the ramp
from a nor of both excess pulses, and ended in a three-input nor. On the bare
netlist the narrow zone was 65 ps at tt. With 0.15 fF on every net it became
82 ps at tt, 126 ps at ss and 58 ps at ff. At ss the qualified pulse at
150 ps skew was 23 ps wide and did not set ``fired``.

The ramp path carried about 28 ps of gate delay at tt that the path ending
the pulse did not share. Gate delay spreads over the corners by more than the
resistor and capacitor spread, so the ratio between ss and ff grew to 2.2,
against the 2.5 that the 40 to 100 ps window allows.

The ramp is now charged directly from the raw flop outputs, through a pair of
pfets for each side that conducts while exactly one raw pulse is high. Both
edges of a qualified pulse now pass one gate after the flops, and the net gate
delay is -4 to -7 ps. The narrow zone is 62.6 to 65.4 ps at tt, 89.7 to
93.8 ps at ss and 43.5 to 46.0 ps at ff, and ``fired`` sets at every corner.

Seen in ``signoff sim signoff/chobrel.toml pfd`` at tt, ss and ff.
