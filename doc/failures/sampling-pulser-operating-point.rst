Pulser operating point
======================

Every deck that contained ``ref_pulser`` failed its operating point. Gmin and
source stepping both ended in NaN node voltages, and the transient never
started. Removing the flops one at a time did not locate a single culprit.

The single-phase flops leave several nodes without a DC path whatever the
clock level, since each stage holds its state on a node capacitance. The
BSIM-CMG devices add no conductance across these nodes, so the operating point
matrix is close to singular.

The benches that contain the pulser set ``.options rshunt=1e10``, which puts
10 GOhm from every node to ground. It draws 35 pA from a node at vdd/2, which
changes the held value on the 3 fF hold capacitors by 0.04 mV over a
reference period. A loop deck that contains ``ref_pulser`` needs the same
option or an ``.ic`` on the flop nodes.

Seen in the first scratch deck of the pulser at tt, and again with the
netlist built from ``cells/ref_pulser.sch``.
