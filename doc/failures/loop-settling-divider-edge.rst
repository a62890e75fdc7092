Settling run aborted in the pfd at ff
=====================================

One settling run of the loop bench's two-run form at ff stopped with "timestep too small" at 163 ns, where the time step collapsed inside one of the pfd's kit flip-flops. The behavioural divider drove the pfd with an edge of about 2 ps from 20 to 80 %, because its count steps in under a picosecond and only 300 Ω and the pfd's input load follow it. The transistor divider's edge is 9.6 ps at ff and 13 ps at tt, and the largest time step at -40 °C is 3 ps. An edge shorter than the time step into the kit's extracted flip-flop, whose internal nodes carry well under a femtofarad, is the likely cause, since the kit's models at -40 °C already lost convergence on the transistor divider's fastest edges at a 4.76 ps step. The abort did not come back in the next ff run (band 9, lock at 0.356 V), which ran through its 383 ns with the 2 ps edge, so the cause is not proven.

``divider_behavioural`` now shapes its output through two RC stages to an edge time that the bench measures on the transistor divider in the last pre-run at the corner (9.62 ps at ff, which the settling run reproduces as 10.1 ps). The pfd then sees the slew of the block that the model replaces. A scratch rerun of the same settling deck with the shaped edge took nearly the same Newton iterations (464,875 against 466,190), and its errors matched the 2 ps run's within 0.05 ps at every reference edge.

In the bench's next ff run the fit gave 9.72 ps, and the settling run went through its 112 reference cycles with 111 locked.

Seen in the loop bench at ff, and in the scratch rerun of its settling deck.
