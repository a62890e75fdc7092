Ring decks without an operating point at ss and -40 °C
=======================================================

At the crossing of slow transistors and -40 °C (``make crossings``, corner ss_cold), the ``vco_bands`` and ``vco_start`` decks stopped with "Transient op failed, timestep too small". With the ring disabled, its rails and the nodes behind the off switches are set only by leakage, which at ss and -40 °C is too small for the 1 TΩ node shunt to hold. Gmin and source stepping both failed.

Both decks now shunt every node with 10 GΩ, as the osc bench's decks already did. At ss_cold the ring then meets every row (band 0 low end 2.050 GHz, band 31 high end 5.191 GHz, tuning 10.30 % and 9.96 %, start 8.47 ns). At tt, ss and ff the figures are those of the 1 TΩ decks to the fourth digit (``signoff sim signoff/chobrel.toml vco_bands vco_start --corner tt,ss,ff``). The case is kept as the row ``vco_start_slow_cold``.
