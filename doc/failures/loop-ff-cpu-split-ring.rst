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

The corner therefore stayed over its guard by about a minute.

Further attempts, on the tree of 9b3ca97 and after it:

- The settling run at a 4 ps step, run by hand from the ff deck over 112
  cycles beside the same run at 3 ps: 395,063 against 468,860 iterations
  (16 % fewer), the errors within 0.27 ps of each other, settled at cycle
  82 against 80, but the settled spur read -66.5 dBc against -74.1 dBc, so
  the step does not give equal accuracy and stays at 3 ps.
- The oscillator's gain step run on the charge run's deck, which carries
  the top level's wire loads, to land the first pre-run within 50 ppm: it
  put the first pre-run 114 ppm fast (4.20048 GHz at 0.35551 V), where the
  ring's own deck had put it 129 ppm slow, so two pre-runs were still
  needed, and the change was taken back.
- The search and gain-step runs with the fixed lines held and their first
  segment 4 ns after the enable: the operating point with the ring enabled,
  which the held lines need, found no solution at ff on band 16 at the mid
  preset in either deck (31.44 minutes with those two failed operating
  points), and without the held lines the ring still drifts about 1e-3
  between 4 and 12 ns at ff, so the runs keep their 9.5 ns start.
- The main-run sizing of the note "Loop at tt settles too late for its run"
  gives ff 115 cycles for the whole deck (40.6 minutes projected, so two
  runs serve) and 112 for the settling run.

Fix
---

- The search's second run carrying the gain step's two segments of the band
  that the bench predicts, to save the gain step's own run: at ff the
  prediction (band 16, by interpolation or a parabola through bands 8, 16
  and 24, and the search run on those frequencies) missed the chosen band
  17, so the gain step still ran and the longer search run cost 0.59
  minutes more (30.59 minutes projected, 5624dbb with the trial);
  it was taken back.
- The settling run takes the model's settling with a margin of 4 cycles,
  and a run ends on that count from 80 cycles up, in place of at least
  112, since the spur and the agreement use only the cycles up to 20 after
  settling; the model gives ff about 102 cycles.
- The two-run form's projection carries its runs' measured rate, 1.05 times
  their pre-runs' iterations per nanosecond (1.022 to 1.026 measured for the
  settling run, 1.002 to 1.005 for the transistor run) in place of the
  whole deck's 1.1, and the bench now holds the corner's own count to 30
  minutes at its end as well, so the limit on what the corner spends stays
  where it was.

Result
------

In the whole sign-off of 5d8a939 the ff corner projected 28.67 minutes in
its two-run form, ran its settling run for 102 cycles and counted 27.9
minutes (28.5 measured). The ten transistor cycles held 14 ring cycles each
and corrected with the right sign, and the model agreed within 7.81 %.
