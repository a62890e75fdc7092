Degeneration resistors read as milliohms
========================================

The first netlist of ``gm_pump`` carried ``{3.9M*rscale}`` for the least
weight's degeneration resistor. SPICE reads the suffix M as milli, so the
resistor was 3.9 mOhm and the weights would have been undegenerated.

The values are now written with ``meg``, as in ``{3.9meg*rscale}``. Check the
netlist under ``build/netlist`` after any resistor of a megaohm or more.

Seen by reading the netlist built from ``cells/gm_pump.sch``, before any
simulation.
