Band tuning short with slow transistors and low passives
========================================================

At the crossing of ss transistors (0.665 V, 125 °C) with resistors at -20 % and capacitors at -10 % (``make crossings``, corner ss_passives_low), the ``vco_bands`` bench read a tuning range of 5.41 % for band 0 and 5.20 % for band 31, against 6 %. At the ss sign-off corner the same bands tune 7.07 % and 6.74 %.

The bias cell is a beta multiplier whose unit current follows its 7.3 kOhm resistor, so with the low resistor it rises from 9.3 uA to 12.0 uA. The ring's starving current is a fixed share mirrored from that unit plus the share that vctrl steers through ring_control's long devices. The fixed share grows with the unit current and the vctrl share does not, so the band's tuning range shrinks. In traces of the osc and gain benches at the crossing, Kvco fell to 0.66 to 0.88 GHz/V and the trim landed at codes 29 to 31.

The loop still works there. The osc bench meets range, overlap (40.95 %) and lock voltage (40.5 to 76.4 % of the control range), and the gain bench's bandwidth (6.69 to 7.22 MHz) and phase margin (at least 56.2°) are met. The cold start is not (Cold start past 10 us at the crossings).

Not fixed. A vctrl share that scales with the bias unit, or a fixed share that tracks the resistor less, would restore the range. The case stands in the pending list. It runs only in ``make crossings``, because ``signoff`` refuses an ``rscale`` setting on a deck that never names it.
