No operating point at ff and -40 C
==================================

At ff and -40 C ngspice stopped with "timestep too small" in the operating
point of the divider at code 4, of the pfd, and of the fll_pump bench with a
disabled pump. The same decks ran at tt and ss. A lone DFFASRHQNx1 from the
kit's extracted netlist fails in the same way, while the same cell from the
kit's CDL netlist solves.

The cause is nodes that sit between two devices that are off, such as the
stack nodes of gates whose inputs are static codes, the nodes of a
single-phase flop with its clock stopped, and the many small nodes of the kit
flop's RC network. At -40 C their leakage is a few femtoamps, and the Newton
matrix is close to singular. Options such as ``itl1``, ``gmin`` and
``noopiter`` rescued some cases and broke others.

The block benches now ramp the supply from zero over 0.1 to 0.2 ns, so the
operating point is the all-zero state, and the circuits power up in the
transient. The fll_pump bench became a transient with vctrl held in three
steps in place of a ``.dc`` sweep. In fll_pump the three enable feet were
merged into one device, so no node floats while the pump is disabled, but
that alone did not make the sweep solve. A deck that instantiates these cells
and starts from an operating point at ff will meet the same failure unless it
ramps the supply or starts from initial conditions.

Seen in scratch operating-point runs of the divider at every code, corner and
level of en and clk, and in ``signoff sim signoff/chobrel.toml fll_pump
--corner ff``.
