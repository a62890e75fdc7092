Behavioural loop gain low after the fit
=======================================

With Kpd, gm and Kvco set to the measured 1.14 V/rad, 1.87 uA/V and
1.372 GHz/V, which give 0.98 of the plan's loop gain, the all-behavioural
loop fitted a gain ratio of 0.78 at 4.76 ps and 0.80 at 1 ps.

The behavioural ring gave out_p - out_n as vdd tanh(1.63 sin φ). The loop
settles with the crossing 9 ps ahead of the sampling instant, so the first
error lies 29 ps (0.76 rad) from the lock point. There the tanh gives 65 % of
the slope times the phase, while the transistor ring, whose difference stays
linear up to 0.62 V and then flattens, gives 73 %. The first cycles carry most
of the fit.

The model now clips softly at 0.97 vdd, with the eighth-power knee fitted to
the transistor ring's difference at 0.367 V in band 19. It gives 76 % at the
same error, and the all-behavioural fit rose to 0.875 to 0.89 at 4.76 ps and
1 ps.

Seen in ``run_loop.py`` with no blocks as transistors, and in a scratch run of
the transistor ring with its sampler, output buffer and divider loads.
