Random jitter set by the bias and ring_control
==============================================

The noise bench gives 19.4 ps rms at tt (N = 16), 16.7 ps at ss and 17.8 ps at ff against the specification's 4 ps. The ring itself gives 0.66 ps and the filter resistor 0.29 ps. Everything else comes from the noise of bias and ring_control at the starving gates, which the bench refers to vctrl and passes through the oscillator's path in the loop.

The ring's frequency follows the starving current almost in proportion (about 1.3 % per mV at starve_p at tt), while vctrl moves starve_p by only 0.036 V/V. Any current noise in the 58 uA that the diode N8 carries therefore moves the ring as much as 28 times that noise voltage would at vctrl. The fixed share is 29 uA mirrored from bias_n by N4 (gm 360 uS) and 28 uA from the CTAT device N5, against 1.7 uA of control share.

The bench breaks the source down by device at the worst ratio (``signoff sim signoff/chobrel.toml noise --corner tt``):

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

Each attempt changed a scratch copy of ring_control and ran ``.noise`` of bias and vco at the frozen ring nodes. The table gives the bias source alone, integrated with the tt loop figures (Kvco 1.37 GHz/V, 6.4 kOhm, 18.6 pF, 1.44 pF, 0.053 fC/ps, 1 ns), in which the unchanged cell reads 19.9 ps at tt and 22.4 ps at ss. The start time comes from the oscillator start-up deck run for 400 ns in place of 24 ns.

=== ============================================================== ========= ========= =============
#   change                                                         tt (ps)   ss (ps)   start at tt
=== ============================================================== ========= ========= =============
1   400 kOhm and 2 pF between bias_n and the gate of N4            9.2                 not run
2   4 MOhm and 2 pF, every ring_control device and starve          3.2       4.6       not run
    capacitor 8 times wider (ff 2.1 ps)
3a  as 2, with a transmission gate across the resistor for         as 2      as 2      140 ns, ends
    about 150 ns after en rises (one-shot from 440 kOhm, 0.5 pF)                       4 % slow
3b  as 3a with 16 MOhm and 0.5 pF                                  3.5       4.8       56 ns
=== ============================================================== ========= ========= =============

Attempt 1 leaves the noise of ring_control's own mirror chain and of the 400 kOhm resistor, whose noise above the corner falls only as 1/(R C^2). Attempt 2 widens the chain, so its current density and starving voltages are unchanged (starve_n moves by 0.05 mV through the gate leakage across the resistor) while its voltage noise falls by eight. It costs about 0.8 mA more at tt. A filter with an 8 us time constant cannot start in time, so attempt 3 bypasses it while the one-shot runs. With 2 pF the bias core charges the capacitor from its own 10 uA, so bias_n was still rising when the bypass opened, the filter was left 9 mV low and the ring ran 4 % slow after 400 ns. With 0.5 pF the bias settles within the bypass, the ring is within 1 % after 56 ns, and 400 ns after enable it runs 0.04 % from the unfiltered cell. Note that the oscillator start-up bench measures its final period 20 ns after enable, so it cannot judge a start of 56 ns as it stands.

Attempt 3b is the candidate. It is not in the cell yet, because the band benches, the start-up bench with a longer run and the noise bench at every corner have not been run on it. The jitter row stays pending with the bench's figure.

Seen in the noise bench at tt and in scratch ``.noise`` and start-up runs of bias and vco at tt, ss and ff.
