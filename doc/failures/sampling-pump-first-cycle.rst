Pump charge measured in the first cycle
=======================================

The first pump bench measured the charge in the reference cycle right after
the operating point. The code 8 and code 31 ratios came out 0.548 and 1.870,
against 0.508 and 1.930 one cycle later.

In the first cycle the held difference steps from zero to its sampled value,
and the disabled weights, whose sources float, charge through the shared
drains while the mirrors settle. That charge does not scale with the code.

The bench now places the first reference edge at 0.2 ns and measures the
second cycle, where the held value is the same as in the cycle before, as it
is in lock.

Seen in the pump bench at tt before the change.
