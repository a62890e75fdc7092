Filter capacitor charged too slowly through the bypass
======================================================

In the start-up deck at ss, with the bias and ring enabled together and
settle high, the ring ran at only 0.97 GHz at 228 ns against 2.1 GHz when
settled, so the start-up row could not be met. The filter node was at 0.25 V
and the chain node at 0.31 V at 212 ns.

Two limits added up. The 2-fin transmission gate across the filter resistor
left about 55 mV across it, and the chain's own 12 uA charged 40 pF at
about 0.3 V/us. The fix raises the chain current to about 100 uA (a mirror 8
times the ring core's diode), halves the filter capacitor to 20 pF with
500 kOhm, and widens the bypass to 8 fins a side. The chain then charges the
filter capacitor in about 60 ns.

Seen in a scratch copy of ``benches/blocks/vco_start.sp`` at ss with the
node voltages written out.
