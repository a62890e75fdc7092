Pump gain rising with the input
===============================

With 1.03 MOhm of degeneration at code 16 and the 2.4 uA tails, the pump's
gain at 0.4 V of input was 1.40 times its gain at 20 mV. Halving the tails and
raising the resistor to 1.5 MOhm still gave 1.16, outside the pump_linearity
row.

On the low side of a large input the source of the input device fell to
0.05 V, and that side's tail left saturation. The current the tail no longer
sank appeared at the output as extra signal. In the earlier pump the tail
current times the resistor was about 0.5 V, so the pair ran out of current at
about the same input, and the two errors cancelled.

The legs are now resistors to the foot, with no tails, so nothing on the low
side needs headroom beyond the input device's own knee. The gain at 0.4 V of
input is 0.95 to 0.98 of the gain at 20 mV at tt, ss and ff.

Seen in scratch DC sweeps of the pump at tt from -0.8 to 0.8 V of input.
