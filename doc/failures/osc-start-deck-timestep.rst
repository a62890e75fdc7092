Start-up deck stops with the bypass closed at a 4 or 5 ps step
==============================================================

The start-up deck runs 230 ns, so a 1 ps step would cost several CPU minutes
a corner. With a 5 ps step it stopped with "timestep too small" (trouble
reported on vctrl) at tt after 52 to 133 ns, at ff after 3 to 10 ns, and
with a 4 ps step at tt after 109 ns. Driving vctrl stiffly, isolating the
tuning input through 1 Ohm, the gear method, KLU, abstol 1e-11, a larger
shunt capacitance, an nmos-only bypass and a 40 nm bypass all stopped in the
same way. With settle held low the same deck ran through at 5 ps, so the
collapse comes with the closed bypass, whose devices sit at zero drain
voltage.

A 3 ps step ran through at tt and ss (190 CPU seconds at tt) but stopped at
ff after 34 ns. The deck takes a 2 ps step, which ran through at ff (292 CPU
seconds), and gives vctrl the loop filter's 1.44 pF shunt capacitor. The osc
bench runs both of its 11 ns settle runs at the 3 ps cold step.

Seen in scratch copies of ``benches/blocks/vco_start.sp`` at tt, ss and ff, and in
``signoff sim signoff/chobrel.toml vco_start --corner ff`` at 3 ps.
