Transient aborts with time steps over 1 ps
==========================================

With a 2 ps largest step, the ring at ff, band 31 and vctrl at 5/7 of vdd
(7 GHz) stopped with "timestep too small". With 4 ps it stopped at tt
(band 20, 4.2 GHz) and at ff (band 0) as well. The node named in the message
is a quiet node near a rail (the enable inverter output in bias or
ring_control) or, with ring_control replaced by fixed starve voltages, a
starved rail of stage 1. The failure time does not move with reltol, gmin,
vntol, trtol, gear integration or the shunt option, and a lone stage driven
by pulses runs at 4 ps.

No cause was found in the circuit. Every oscillator bench limits the step to
1 ps, which costs about 1.9 s of CPU for each simulated ns of the oscillator
with its bias and bench loads at 4.2 GHz. The loop bench cannot afford 1 ps
over 400 ns. It runs at 4.8 ps at tt and ss, where its runs pass, and at 3 ps
below 0 °C (Loop decks abort at -40 °C). A deck that fails with a longer step
must shorten it.

Seen in scratch runs of the oscillator at tt, ss and ff with 1, 2 and 4 ps
largest steps.
