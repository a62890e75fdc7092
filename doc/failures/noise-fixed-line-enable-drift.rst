Ring drifting after the stage enable
====================================

With the split starving devices, the noise bench starts its kicked run from
the operating point, with the bias running, ``settle`` low and the fixed
lines' filter at its settled value, and enables the ring 0.1 ns into the run.
The bench checks that the quiet ring's period stays close to that of its
last cycles over the kicks. With a limit of 300 ppm on the cycles before
the first kick the check failed at tt, and with 1000 ppm it failed at ff.
The table gives single periods of the quiet ring, read near the times
given, against the mean of the run's last eight periods.

============================= =========== =========== ============ ==============
cells, corner                 3.6 ns      5 ns        13 ns        settled within
============================= =========== =========== ============ ==============
first cut (2422f55), tt       -782 ppm    -677 ppm    -274 ppm     about 20 ns
first cut (2422f55), ss       -419 ppm    -271 ppm    -65 ppm      about 15 ns
first cut (2422f55), ff       -1435 ppm   -1424 ppm   -463 ppm     about 25 ns
second cut (40386a1), tt      -653 ppm    -923 ppm    -228 ppm     about 20 ns
third cut (94e09e0), ff       -1577 ppm   -1450 ppm   -443 ppm     about 20 ns
============================= =========== =========== ============ ==============

The cause is the stage enable, not the filter. When ``en`` rises, the
starving paths of the four stages switch on, and the charge that their 3640
fins of gate take from each fixed line moves ``fix_p`` by about -0.2 mV and
``fix_n`` by about +0.15 mV at tt and ff. Each line is held only by its
diode (``fix_p`` by N11, ``fix_n`` by N13) against its 20 pF decoupling
capacitor, which gives a time constant near 8 ns at tt and ff in the first
cut. In the second cut, with 22-fin diodes, ``fix_p`` is still 56 uV below
its operating point 20 ns after the enable at tt. With about
21 GHz/V on ``fix_n`` and -14 GHz/V on ``fix_p`` at tt, the ring runs
about 700 ppm fast for the first few nanoseconds and returns over 20 to
25 ns. The quiet ring's last cycles still move by about 40 ppm at ff after
24 ns.

The bench now allows 0.2 % of drift over the kicks. The kicked and
the quiet ring drift alike, so their difference, from which the impulse
sensitivity comes, does not see the drift, and the sensitivity scales with
the period by at most 0.2 %. Kvco is measured with vctrl stepped up, down
and up again, which cancels the linear part of the drift, and the ring held
on its four lines is compared with the quiet ring at the end of the kicked
run, not with a free ring read during the drift. The kicks start 3 ns after
the enable, where they started 6 ns after a supply ramp before.

The drift is a property of the design and not only of the bench. A loop that
relocks after ``en`` falls and rises sees a frequency step of up to 0.16 %
that decays over about 25 ns, and any bench that expects the period steady to
1e-4 within about 10 ns of the enable can stop on it. The charge pre-run of
the noise bench at ff found the ring still settling at 9.5 ns and ran on to
13.5 ns, which doubles its CPU. On the third cut, where ``fix_n`` is fed by
a 40 nm copy and a 44-fin diode, the pre-run at ff still saw the period grow
by 108 ppm over the nanosecond before 13.5 ns, against the 1e-4 it needs,
and the noise bench stopped with "the ring's period is still moving at
13.5 ns". The gain and loop benches place their charge curves through the
same pre-run. A faster line driver or a smaller step of gate charge at the
enable removes the drift, and this is not fixed in the cells.

Seen in ``signoff sim signoff/chobrel.toml noise --corner tt``, ``--corner ss``
and ``--corner ff`` on the oscillator's first split-starving cut (commit
2422f55), at tt on the second cut (commit 40386a1) and at ff on the third
(commit 94e09e0, merged as 026a168), in the quiet ring's crossings and the
lines of ``kicks.raw`` and in the crossings of ``charge_pre_run.raw``.
