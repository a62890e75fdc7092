Pump operating point at -40 C
=============================

The pump static bench failed its operating point at ff, -40 C, at code 16,
while tt and ss converged. With every weight enabled it converged at ff too.

A disabled weight has its trim switch open, so its foot, its two source nodes
and its degeneration resistor form an island that reaches the rest of the
circuit only through off devices. At -40 C their leakage is too small to give
the matrix a usable conductance.

Each trim foot now has 1 GOhm to vss. A disabled weight then carries under
0.3 nA, whose gm is under a hundredth of the least weight's, and the operating
point converges at every corner without a shunt option.

Seen in the pump static bench at ff.

The pump was later rebuilt around one shared input pair to cut its device count, so these weights no longer exist in this form.
