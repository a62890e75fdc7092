Sampling pulse stretched by wire load
=====================================

The pulse width was 38 ps at tt in a deck without wire loads, and 57 ps once
the netlist carried 0.15 fF on every net. With a single delay stage of 2 fins
at 300 nm, doubling the wire load then took the width at ss from 51 ps to
61 ps, past the 60 ps limit.

The wire capacitance was a large share of each stage's load, so the width
followed it.

The delay stage now has 4 fins at 240 nm, followed by a 2-fin inverter. The
gate load outweighs the wire, so doubling the wire load moves the width at ss
from 52 ps to 59 ps. The width is 38 ps at tt, 52 ps at ss and 30 ps at ff.

Seen in the pulser bench at tt, ss and ff, and with ``cwire`` set to 0.3 fF at
ss.
