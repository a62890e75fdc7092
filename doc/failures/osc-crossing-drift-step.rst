Drift run stops at the fast-hot crossing
========================================

``signoff sim signoff/chobrel.toml osc --corner ff --at temp=125`` stopped in
its drift run (band steps at 105 C) with "timestep too small" on the enable
inverter's output inside ring_control, 4.8 ns into the run, so the bench gave
no figure there. The same deck with a 3 ps largest step in place of 4.76 ps
ran through. The benches take 4.76 ps at 0 C and above, and a change of that
step would move the CPU of every ring bench, so it is not made here.

The settle comparison at the crossing was run on its own, through the osc
bench's own ``settle_runs`` on the crossing's header and cells: fix_p moves
27.6 uV and the ring 0.0124 % between settle high and low, in 0.72 CPU
minutes. The other osc figures at the crossing are not measured.

Seen in ``signoff sim signoff/chobrel.toml osc --corner ff --at temp=125`` on
the tree of the commit that set 100 GOhm shunts in the settle runs.
