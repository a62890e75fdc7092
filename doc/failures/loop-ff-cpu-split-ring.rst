Loop bench over its CPU guard at ff on the split-starving ring
==============================================================

The loop bench refuses a corner whose two-run form projects over 30 CPU
minutes by its device evaluations. On the split-starving ring the ff corner
projected 37.5 minutes on the tree of 4d3494f and stopped there. The ring's
decks cost more per simulated nanosecond than the first ring's (4.2 CPU s
at ff in the whole deck), the charge run walked off its levels and ran a
second pass (4.2 counted minutes), and the ring step ran a held copy.

Attempts, each run as ``signoff sim signoff/chobrel.toml loop --corner ff``:

- The settling run at the 4.76 ps step of the other corners, since its deck
  holds no transistor divider: its pre-run stopped with "timestep too small"
  at 0.35532 V (tree of 5f15bb3), so it keeps the 3 ps step.
- The fixed lines held where a long run leaves them, in the charge run, the
  whole deck and the ring step, which drops the charge run's second pass and
  the held ring step: 31.9 minutes (tree of 7e88750) and then 30.9 minutes
  (tree of 7e88750 with the ring step holding the lines), both refused.
- The control voltage search allowed 150 ppm in place of 50, which saves one
  whole-deck pre-run: 29.9 minutes in the whole sign-off of 204c23c, but the
  ten transistor cycles then started with the ring 128 ppm slow, which walks
  the edge 0.43 ps a cycle, and their correction had the wrong sign (6.77 ps
  at the first cycle, 8.31 ps at the last), so ``lock`` read 0 cycles at ff.
  The search is back at 50 ppm.

The corner therefore stays over its guard by about a minute. Shorter ring
runs at equal accuracy (ring step and search segments that start once the
held lines have settled, and an earlier first charge edge) are the next
step, with the rest of the CPU budget.
