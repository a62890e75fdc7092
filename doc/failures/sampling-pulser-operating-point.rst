Pulser operating point
======================

Every deck that contained the first ``ref_pulser`` failed its operating
point. Gmin and source stepping both ended in NaN node voltages, and the
transient never started. Removing the flops one at a time did not locate a
single culprit.

The single-phase flops left several nodes without a DC path whatever the
clock level, since each stage held its state on a node capacitance. The
BSIM-CMG devices add no conductance across these nodes, so the operating point
matrix was close to singular.

The counter now shifts through pass-gate latches, and a 100 MOhm resistor
joins each stored node to the node that feeds it. The resistor changes a
stored level by under 1 % in a ring period, and every node of ``ref_pulser``
has a DC path. The pulser alone, with capacitors for its loads, converges
without ``rshunt`` at tt, ss and ff by gmin stepping. In a copy of the loop
deck at tt, the transient operating point takes 1916 Newton iterations
without ``rshunt``, against 3186 for the earlier cells with ``rshunt``.

Seen in the first scratch deck of the pulser at tt, in a scratch operating
point of the new pulser at tt, ss and ff, and in a scratch copy of the loop
deck at tt cut to 1.5 ns.
