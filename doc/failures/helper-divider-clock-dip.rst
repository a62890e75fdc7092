Dip on the counter clock
========================

The output of the second state flop, which clocked the first counter bit,
dipped to 0.55 to 0.59 of vdd each time it stayed high across a clock edge,
which happens in every divide-by-4 cycle. The ratios were still right, but
the dip came within 5 to 10 % of vdd of a false count.

In a single-phase flop the clocked nfet of the output stage pulls down until
the precharged evaluation node has fallen. Two-fin evaluation devices raised
the dip only to 0.59 to 0.65 of vdd.

The counter is now clocked through two inverters from that output
(``state2_clean``), whose lowest level while high is 0.99 of vdd at every
corner. The toggling counter bits never stay high across their clock edge and
do not dip.

Seen in a scratch transient of the divider at code 4 and 5.76 GHz at tt, ss
and ff.
