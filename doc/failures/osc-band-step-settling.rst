Ring settling after band and control steps
==========================================

The osc bench steps the band bits and the control voltage through one run,
so each window must wait until the ring has settled from the step before it.
At tt, 4.5 ns segments showed three kinds of step. A step of band0, band1 or
band2 alone comes within 300 ppm of the settled frequency in 0.5 ns and
within 80 ppm in 1 ns. A step that flips several bits (code 15 to 16) or
band3 or band4 alone leaves 230 to 330 ppm after 1 ns, 130 ppm after 1.5 ns
and under 30 ppm after 3 ns. A control voltage step of 0.15 V reads 1.1 %
low after 1 ns and within 100 ppm after 4.5 ns. The slow tails follow the
starve lines, which ring_control recharges with a time constant near 0.7 ns
at tt.

The bench therefore sweeps the bands in Gray order, so that every step flips
one bit, waits 0.5 ns after a step of the three low bits, 1.5 ns after a
step of band3, band4 or several bits, and 5 ns after a control voltage step.
The first window opens 11 ns after the ring's enable, because the start is
slowest at ss (Ring still settling at the slow corner).

The first plan measured over 0.8 ns and needed three whole periods, which
band 0 at 2/7 of vdd (2.75 GHz at tt) does not always give, so the bench
stopped with "the ring does not run in band 0". The window is now 0.9 ns,
and the frequency comes from the rising and the falling crossings together,
with at least one period of each. That holds down to about 2.2 GHz, and ss
reaches 2.16 GHz at band 0.

A run of the whole 96-segment band sweep at tt with every band step given
2 ns and every control step 8 ns differed from the bench's sweep by 110 ppm
rms at 2/7 of vdd, 143 ppm at the mid preset and 101 ppm at 5/7, and by at
most 600 ppm (band 8 at the mid preset, after band4 fell). That run used
0.5 ns after band3 and band4 steps as well, and those steps now wait
1.5 ns. 600 ppm is 0.6 of a count over 256 reference cycles and moves a lock
voltage by under 1 % of the control range.

Seen in the osc bench at tt, and in study runs of ``Bench.ring_segments`` at
tt with 4.5 ns segments and with the long settling times above.
