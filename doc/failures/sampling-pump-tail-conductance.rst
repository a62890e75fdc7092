Pump gain held up by the tails
==============================

The first try at the lower gain kept the 2.4 uA tails of ``gm_pump`` at code
16 and raised each degeneration resistor 4.7 times, to 1.03 MOhm at code 16.
The gain came out at 2.76 uA/V instead of the 1.93 uA/V that the resistor
alone gives.

Each tail's output conductance lies in parallel with half of the resistor in
the differential half circuit. At 2.4 uA the 200 nm tails add about
0.8 uA/V, which no larger resistor removes, and which follows the tail current
rather than the resistor spread.

The tails are gone. Each side now has one resistor to the foot for each
trimmed leg, so the resistors alone carry the current and set the gain, and
gm at code 16 is 1.87 uA/V at tt.

Seen in scratch DC sweeps of the pump at tt, code 16, vctrl at vdd/2.
