Sampling instant scattered by the time step
===========================================

The all-behavioural loop at the loop bench's largest step of 4.76 ps measured
errors that jumped by about a picosecond from one reference cycle to the next.
The rms second difference of the last 60 errors was 1.5 ps, against 0.003 ps
with a 1 ps step. The run never stayed within 2 % of its step (7 cycles after
settling), and the edge placement missed its 0.05 ps tolerance after four
probes.

The ring stayed on the reference within 0.01 ps, so only the measured
sampling instant moved. The behavioural pulser switched ``sample`` within one
time step, through 300 Ω into 0.3 fF, a time constant of 0.1 ps.
Trapezoidal integration rang by ±0.03 V on that node, and the 50 % crossing
was read from two time points on the edge.

The pulse's closing threshold now spans 0.07 V of the delayed node, and
``sample`` and ``sample_b`` drive 20 fF through 300 Ω. The closing edge takes
about 15 ps, against 12 ps for the transistor pulser in the pulser bench. The
behavioural sampler's switch turns off over a quarter of the supply, as a
transmission gate does. The rms second difference fell to 0.28 ps, and the
placement tolerance became 0.2 ps with up to six probes, as in the loop bench.
From step 2 on, the transistor divider and pfd hold the time step short around
every sample, and the scatter is below 0.01 ps.

Seen in ``run_loop.py`` with no blocks as transistors, at 4.76 ps and at 1 ps.
