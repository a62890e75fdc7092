Random jitter set by the bias and ring_control
==============================================

With ring_control driven straight from bias_n, the noise bench gave 19.4 ps rms at tt (N = 16), 16.7 ps at ss and 17.8 ps at ff against the specification's 4 ps. The ring itself gives 0.66 ps and the filter resistor 0.29 ps. Everything else comes from the noise of bias and ring_control at the starving gates, which the bench refers to vctrl and passes through the oscillator's path in the loop.

The ring's frequency follows the starving current almost in proportion (about 1.3 % per mV at starve_p at tt), while vctrl moves starve_p by only 0.036 V/V. Any current noise in the 58 uA that the diode N8 carries therefore moves the ring as much as 28 times that noise voltage would at vctrl. The fixed share is 29 uA mirrored from bias_n by N4 (gm 360 uS) and 28 uA from the CTAT device N5, against 1.7 uA of control share.

The bench broke the source down by device at the worst ratio (``signoff sim signoff/chobrel.toml noise --corner tt``):

============================= ============
device                        jitter (ps)
============================= ============
bias N3 (unit nmos)           10.1
bias N5 (unit pmos)           8.8
bias N6 (unit pmos)           8.0
bias R1                       6.7
ring_control N11 (diode)      5.1
ring_control N10 (copy)       4.4
bias N4 (beta multiplier)     4.0
ring_control N8 (diode)       3.8
ring_control N4 (fixed share) 2.9
bias, all devices             17.4
ring_control, all devices     8.5
============================= ============

Attempts
--------

Each attempt changed a scratch copy of ring_control and ran ``.noise`` of bias and vco at the frozen ring nodes. The first table gives the bias source alone, integrated with the tt loop figures (Kvco 1.37 GHz/V, 6.4 kOhm, 18.6 pF, 1.44 pF, 0.053 fC/ps, 1 ns), in which the unchanged cell reads 19.9 ps at tt and 22.4 ps at ss. The start time comes from the oscillator start-up deck run for 400 ns in place of 24 ns.

=== ============================================================== ========= ========= =============
#   change                                                         tt (ps)   ss (ps)   start at tt
=== ============================================================== ========= ========= =============
1   400 kOhm and 2 pF between bias_n and the gate of N4            9.2                 not run
2   4 MOhm and 2 pF, every ring_control device and starve          3.2       4.6       not run
    capacitor 8 times wider (ff 2.1 ps)
3a  as 2, with a transmission gate across the resistor for         as 2      as 2      140 ns, ends
    about 150 ns after en rises (one-shot from 440 kOhm, 0.5 pF)                       4 % slow
3b  as 3a with 16 MOhm and 0.5 pF                                  3.5       4.8       56 ns
4   as 3b with every ring_control device and starve capacitor      2.7       3.6       56 ns
    16 times wider than the unfiltered cell (ff 2.0 ps)
=== ============================================================== ========= ========= =============

Attempt 1 leaves the noise of ring_control's own mirror chain and of the 400 kOhm resistor, whose noise above the corner falls only as 1/(R C^2). Attempt 2 widens the chain, so its current density and starving voltages are unchanged (starve_n moves by 0.05 mV through the gate leakage across the resistor) while its voltage noise falls by eight. It costs about 0.8 mA more at tt. A filter with an 8 us time constant cannot start in time, so attempt 3 bypasses it while the one-shot runs. With 2 pF the bias core charges the capacitor from its own 10 uA, so bias_n was still rising when the bypass opened, the filter was left 9 mV low and the ring ran 4 % slow after 400 ns. With 0.5 pF the bias settles within the bypass, the ring is within 1 % after 56 ns, and 400 ns after enable it runs 0.04 % from the unfiltered cell.

The noise bench then ran on attempts 3b and 4. It needs its kicks and its first reference edge moved later for the filtered cell (see "Benches that expect the ring settled within a few nanoseconds"), so these figures come from ``signoff sim signoff/chobrel.toml noise`` in a copy of the tree with those constants changed, and are model estimates on the schematic.

=== ========= ========= ========= ========================================
#   tt (ps)   ss (ps)   ff (ps)   largest ring_control sources at ss
=== ========= ========= ========= ========================================
3b  3.65      4.10      not run   N11 2.21, N10 1.89, R1 1.63, N8 1.53 ps
4   2.86      3.19      2.74      R1 1.60, N11 1.53, N10 1.32, N8 1.06 ps
=== ========= ========= ========= ========================================

Attempt 3b misses the row at ss, where ring_control's mirror chain still sets most of the noise. Attempt 4 doubles its width again at the same current density, which costs about 0.9 mA more at tt, and leaves the filter resistor as the largest single source.

Candidate design
----------------

Attempt 4 never went into the cell. It was kept as a patch in ``doc/candidates/``, with the longer start-up deck it needs, until the split-starving ring_control replaced it, because the gain and loop benches cannot measure it yet and the noise and start-up benches would take about 20 CPU minutes more over the three corners (Benches that expect the ring settled within a few nanoseconds). Its bias_n reaches the fixed-share device N4 through 16 MOhm and 0.5 pF (a corner near 20 kHz), and a transmission gate bypasses the resistor for about 150 ns after en rises (145 ns at tt, 197 ns at ss and 103 ns at ff), timed by a one-shot from 440 kOhm and 0.5 pF. Every device of the mirror chain and both starve capacitors are 16 times the unfiltered cell's, so N4 carries 466 uA and the CTAT device N5 454 uA at tt. The cell draws 1.29 mW at tt against 0.08 mW before (operating point with vctrl at 0.35 V). The candidate start-up deck gives 56.3 ns at tt, 73.0 ns at ss and 36.8 ns at ff against 213 ns.

The noise bench copy gives, at the worst ratio (N = 12 at every corner):

====== ========= ========== ========== ============== ======================================
corner rj (ps)   ring (ps)  bias (ps)  resistor (ps)  largest ring_control devices (ps)
====== ========= ========== ========== ============== ======================================
tt     2.86      0.71       2.75       0.30           R1 1.63, N11 1.29, N10 1.13, N8 0.97
ss     3.19      0.96       3.03       0.31           R1 1.60, N11 1.53, N10 1.32, N8 1.06
ff     2.74      0.58       2.65       0.34           R1 1.77, N11 1.13, N10 1.01, N8 0.90
====== ========= ========== ========== ============== ======================================

The bias block itself now gives 0.14 to 0.17 ps. On the candidate cell the noise bench as it stands gives 2.88 ps at ff (``signoff sim signoff/chobrel.toml noise --corner ff``) and no figure at tt and ss. The jitter row stays pending with the figures of the present cell until the candidate and the benches that measure it are in.

Seen in the noise bench at tt, ss and ff and in scratch ``.noise`` and start-up runs of bias and vco at tt, ss and ff. The figures of attempts 3b and 4 come from ``signoff sim signoff/chobrel.toml noise --corner tt``, ``--corner ss`` and ``--corner ff`` in the copy described above, and the start times from ``signoff sim signoff/chobrel.toml vco_start``.

Outcome
-------

The candidate was not taken. The oscillator now splits each starving device
into a fixed part on filtered lines and a tuning part driven from vctrl
alone, and the noise bench refers the control path through each line's own
frequency slope. On that tree (commit 3f6b503) ``signoff sim
signoff/chobrel.toml noise`` gives 3.25 ps at tt, 2.26 ps at ss and 3.91 ps
at ff, and the fixed-line drivers of ring_control set most of it (Fixed-line
diodes set the control-path noise).
