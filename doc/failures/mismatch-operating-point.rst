Seed runs with only the ring held
=================================

Each seed run of the mismatch bench starts from the last point of a run with
no mismatch, with some nodes held by ``.ic`` and the rest free, so that the
seed's own operating point sets the currents of the bias and ring_control.
With only the ring's eight signal nodes held, seed 1 in band 31 at tt found no
operating point. Gmin and source stepping failed, and the transient operating
point stopped with "timestep too small" at ``xbias.en_b``. Holding the
stage-internal nodes of ring_stage as well did not help.

Holding the nodes inside the divider and the pulser made it converge. The TSPC
divider and the pulser's counter have no single static state while the ring's
nodes are held, and with drawn thresholds Newton's method does not find one.
With the loads' inside nodes held but their output nets free, the run with no
mismatch in band 31 at ss then stopped at its first time point, naming
``gate_b``, and a rerun with a 2 ps step stopped the same way.

The bench now holds the ring's own nodes and every node of its loads, inside
and on their instance lines, and leaves free each node inside ``xbias`` and
``xvco`` and each net on those two instance lines, such as ``bias_n``,
``bias_p``, ``tap`` and ``vctrl``. No node name of the bias or ring_control
is listed, so new ports and filter nodes there stay free. Every seed then ran
at tt, ss and ff.

Seen in ``signoff sim signoff/chobrel.toml mismatch --corner tt`` and
``--corner ss`` during the bench's development, and in scratch reruns of
``seed1_high.sp`` (tt) and ``undrawn_high.sp`` (ss) with each set of held nodes.
