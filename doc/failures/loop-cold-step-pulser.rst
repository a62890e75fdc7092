Longer steps at -40 °C fail with behavioural dividers too
=========================================================

A 3.5 ps largest step, which passes an 11 ns ring run at ff, stopped the whole loop deck at ff with "timestep too small" at 10.9 ns, before the first reference edge. The loop with the behavioural oscillator, divider and prescaler of the two-run form's settling run stopped the same way at 4.8 ns with a 4.76 ps step. Both logs name the reference input ``ref`` as the node in trouble, although its source is still at 0 V. The divider is therefore not the only block that needs the short step at -40 °C. The pulser's dynamic tap counter, whose stored nodes carry only junction and wire capacitance and switch on every tap edge, is the likely one, but it was not traced.

Every loop deck below 0 °C keeps the 3 ps step, the settling run included. The 40 ns settling deck at 3 ps ran through.

Seen in scratch runs of the loop bench's decks at ff: the whole loop for 60 ns at 3.5 ps, and the settling deck for 40 ns at 4.76 ps and at 3 ps.
