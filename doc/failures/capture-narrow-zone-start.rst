Capture run aborted with two pfds in the narrow zone at start-up
================================================================

The first runs of the capture sweep stopped with "timestep too small" 0.2 to
0.3 ns after the first reference edge, naming node ``ref_plus``. The step fell
from 4.76 ps to 6e-24 s within one time point, and before it did, the up and
dn outputs of the pfd that drives fll_pump rang with a change of sign at every
step. Up to the abort the run took 20,352 Newton iterations against 11,032
for the same deck with one pfd.

Both pfds had spent the 11 ns before the first reference edge with divided
edges and no reference, so each held dn high, and the narrow zone was
selected. The deck ran through with one pfd in the narrow zone, and with both
pfds when the wide zone was selected from the start. A 1 fF capacitor on the
pfd's reference node, a pair of kit inverters in front of the pfd, the pump
enabled from the start, a second fll_pump as the load of the watching pfd and
50 Ohm between the divided clock and the watching pfd did not help. A kit
inverter as the load of the reference node and ``xmu=0.4`` each ran through
with one placement of the reference edges and aborted with the other. Swapping
the two pfds in the netlist moved the operating point's singular-matrix
warnings from one pfd's divided-clock flip-flop to the other's and left the
abort where it was. No cause was found in the circuit, as in the gain bench's
dead-zone run at ff (Dead-zone run aborted at ff), which also drives a pfd
through 200 Ohm and already runs with the 1 aF shunt that these runs had.

The capture deck now keeps the wide zone through start-up, as the loop bench
does, and selects the narrow zone half a reference period after the first
edge, once both pfds have been reset by their first reference edge. Two edge
pairs still pass in the narrow zone before capture widens it again. The three
runs of the sweep then ran through.

Seen in the capture bench at tt, and in scratch runs of its deck cut at 13 ns.
