Transistor ring frequency set by the time step
==============================================

The first attempt at bring-up step 7 with a 4 ps largest step probed the
transistor ring at 4.2027 GHz, 640 ppm fast, at the 0.367 V that the loop
bench had found. The same deck at 4.76 ps ran at 4.20006 GHz, within 14 ppm of
the loop bench, which also runs at 4.76 ps.

The integration error on the ring's edges depends on how many time points fall
on each edge, so the ring's period moves with the largest step, and a lock
voltage holds only for the step it was found at. A start 640 ppm off would
have added a frequency step to the phase step, as the missing wire loads had
done.

The run was stopped in its main run, and step 7 was started again at 4 ps
with the lock voltage moved by the measured offset over Kvco, to 0.365 V. Its
probes read the ring within 1 ppm of 4.2 GHz. ``run_loop.py`` now takes the
probe's ring period from the 2 ns before the reference starts, prints it in
ppm from N times the reference, and warns when the placed probe is more than
100 ppm off.

Seen in ``run_loop.py --all`` at tt, at 4 ps and 4.76 ps.
