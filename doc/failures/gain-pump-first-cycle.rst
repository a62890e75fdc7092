Pump overshoots after a step in held value
==========================================

The charge of the first cycle after a step in held value was expected to fall short of the settled charge, because the pump's mirrors were estimated to settle with a 0.9 ns pole, which would add delay to td.

The gain bench holds each timing error for two cycles and compares the first cycle after each step with the settled charge. Near the lock point the first cycle delivers more, not less: 1.14 of the step's settled charge at tt for steps within 15 ps of the null, and 0.94 for steps that reach into the pump's compression. The extra charge comes in the gate's first 300 ps, which points at the input pair's source nodes, whose capacitance bypasses the leg resistors for a short time after each sample. A third cycle at the same error changes the charge by 1.2 % of the step, so the second cycle is settled.

An overshoot is a phase lead, which puts the charge's centre 0.22 ns after the sample at tt, ahead of the gate's own centre at 0.67 ns. The model delays every charge by one time and has no lead, so it takes td as the gate's centre. This understates the phase margin by about 1 degree.

Seen in ``signoff sim signoff/chobrel.toml gain --corner tt``, on the schematic.
