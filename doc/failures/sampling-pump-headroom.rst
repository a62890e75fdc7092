Pump compression at code 31
===========================

At ss the charge at code 31 for a 20 ps error was 1.77 times the charge at
code 16 instead of 1.94.

The 0.27 V held difference drives the input on the high side to 0.48 V. At
code 31 the pfet loads carry 6 uA each, their gate voltage drops, and the
high-side input device sat at 0.08 V of drain to source voltage.

The loads and their mirrors are slvt self-cascodes with 32 fins over 16,
whose lower gate voltage leaves the input devices more drain voltage. The
ratio at ss is now 1.96, within 1.3 % of the code ratio.

Seen in the pump bench at ss, and in a DC sweep of the pump at 0.3 V input.
