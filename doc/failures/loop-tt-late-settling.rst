Loop at tt settles too late for its run
=======================================

In the whole sign-off of 204c23c, and again in ``signoff sim
signoff/chobrel.toml loop --corner tt`` on the tree of 9b3ca97, the loop
bench at tt took the whole transistor deck (27.46 projected CPU minutes)
and stopped with "the run ends 17 cycles after settling to 2 %, fewer than
20". The spur, power, lock and agreement rows at tt then had no figure.

Cause
-----

The 20 ps step (31.8 ps from the lock point, whose null lies at -11.3 ps)
crossed zero after 17 cycles, overshot to -16.5 ps and came back with a
time constant of about 35 cycles, the filter's R C1 (6.4 kOhm and 18.6 pF).
The loop's zero lies some six times below its 7 MHz bandwidth, so the tail
carries about a fifth of the step. The model at the same loop settles to
2 % of the final error 87 cycles after the first edge, 24 before the end
of a 112-cycle run; the transistor deck settled at 94, because its ring
still drifts by some tens of ppm after the enable and the loop corrects
that as part of its step. An exponential fitted to the tail gives 19
cycles after settling for 120 cycles and 20 for 128, since the final error
that settling is judged against moves with the run's length.

Fix
---

The main run, and the two-run form's settling run, are sized from the
model before the form is chosen: the fewest cycles from 112 after which
the model's run from the same first error and frequency offset holds
20 + 24 cycles past settling (``chobrel.loop.main_cycles``), the 24
standing for the whole deck's slower tail; the two-run form's settling
run, whose behavioural ring follows the model within a cycle (settled at
cycle 92 at tt and ss where the model settles at 91), takes a margin of 4. The cycles enter the
projected cost, so at tt the whole deck can project over 30 minutes and
the two-run form then serves, as the specification allows.

Result
------

In the whole sign-off of 5d8a939 the whole deck projected 32.0, 32.5 and
42.5 CPU minutes at tt, ss and ff for 138, 141 and 123 cycles, so all three
corners took the two-run form. Their settling runs of 107, 102 and 102
cycles settled 85, 78 and 79 cycles after the first edge, 21 to 23 cycles
before their ends, and the model agreed within 6.05, 7.32 and 7.81 %.
