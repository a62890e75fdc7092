Loop decks abort at -40 °C
==========================

At ff and -40 °C every deck with the whole loop or the ring and its loads stopped with "timestep too small" within the first 3 to 6 ns, with the step at 1/50 of the ring period (4.8 ps). The message names a quiet node (the enable inverter output in bias), but a 1 fF capacitor on that node left the failure time unchanged to the picosecond. The nodes that move most in the last accepted step are the divider's dynamic state nodes and the logic load on ``div``, which swing 0.3 to 0.4 V in one step at -40 °C. The failure time stays the same with reltol, vntol, abstol, gmin, itl4, trtol, gear integration and the shunt option, and moves with the largest step (4.7, 4.5 and 4.0 ps fail at other times). ngspice takes no truncation error from the OSDI devices, so only the largest step limits the step on a fast edge.

The loop bench now limits the step to 3 ps below 0 °C, where an 11 ns ring run passes (3.5 ps passes too). This costs about 1.6 times the CPU of a 4.8 ps step.

Seen in scratch runs of the loop bench's ring deck at ff, with the old and the present divider.
