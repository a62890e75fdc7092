Settle comparison read the benches' node shunts
===============================================

The first osc bench runs with the settle comparison gave a fixed-line shift
of 70.7 uV at tt and 114.8 uV at ss against 50 uV, where an operating point
of the same cells with 1 TOhm shunts gave 12 uV at tt and 39 uV at ss. The
command benches shunt every node with 10 GOhm to help the disabled ring's
operating point converge. On the filter node, at about 0.3 V, that is a
further 30 pA through the 500 kOhm resistor, as much as the filtered mirror's
own gate current, and the line shift followed it.

The shunts are a numerical aid, not leakage of the design, so the two settle
runs add a second ``.options rshunt=1e11`` line, which ngspice takes in place
of the first, and draw 3 pA from the filter node. With 1e12 the operating
point with settle high failed at ff (gmin and source stepping), and 1e11
converged. Both runs still start from the operating point.

Seen in ``signoff sim signoff/chobrel.toml osc --corner tt`` and ``--corner
ss`` on the tree of the commit that copied fix_n at 40 nm, and in scratch
operating points with 10 GOhm and 1 TOhm shunts, en high and low, and in
``signoff sim signoff/chobrel.toml osc --corner ff`` with 1 TOhm.
