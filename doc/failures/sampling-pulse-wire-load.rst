Sampling pulse stretched by wire load
=====================================

The pulse width was 38 ps at tt in a deck without wire loads, and 57 ps once
the netlist carried 0.15 fF on every net. Doubling the wire load then took the
width at ss from 54 ps to 74 ps, past the 60 ps limit.

The three delay stages used 1-fin inverters with a long channel, so the wire
capacitance was a third of each stage's load and the width followed it.

The delay stages now have 4 fins at 95 nm. The gate load outweighs the wire,
so doubling the wire load moves the width at ss from 53 ps to 59 ps. The width
is 38 ps at tt, 53 ps at ss and 29 ps at ff.

Seen in the pulser bench at tt, ss and ff, and with ``cwire`` set to 0.3 fF at
ss.
