Fixed-line diodes set the control-path noise
============================================

The fixed lines are driven by diode-connected devices with 20 pF to their
rails, as the filter resistor cannot carry the ring's gate current. In a
``.noise`` run of bias and vco at tt (band 0, vctrl at vdd/2, ring enabled
and static) fix_p carries 5.6 nV/sqrt(Hz) at 1 MHz, 4.6 at 3.2 MHz and 3.1 at
10 MHz, and fix_n about the same. At ss the figures are 7.7, 6.1 and
3.2 nV/sqrt(Hz). Each line moves the ring an estimated 17 times as much as vctrl
does (half of the 1.3 % per mV of the whole starving gate, seven eighths of
it on the fixed part, against a Kvco near 1.4 GHz/V), so referred to vctrl
they are about 50 to 100 nV/sqrt(Hz) near the loop bandwidth, against about
5.5 nV/sqrt(Hz) for the whole control path. The noise bench, which reads the
ring's sensitivity to each line, gives the jitter this makes.

Above the filter's 16 kHz corner the noise comes from the line diodes N11
and N13, the filtered mirror N10 and the copy N12, whose current noise the
line node sees through its own pole at gm / (2 pi C), about 10 MHz with
1.1 mS and 20 pF. Keeping it out near the loop bandwidth needs that pole well
below 1 MHz, that is several hundred picofarads to nanofarads on each line.
The line then takes its time constant C / gm, 0.3 to 1.5 us, to settle after
start, which the 213 ns bias step does not allow, and any boost during the
bias step would leave its own mismatch to settle with the same time constant
after settle falls.

This is not fixed in the cells. The tuning lines carry 2.9 to 4.7 nV/sqrt(Hz)
at 1 to 10 MHz with 0.39 to 0.61 V/V from vctrl, or 5.6 to 11.3 nV/sqrt(Hz)
referred to vctrl, after the tuning chain was made three times wider.

Seen in scratch ``.noise`` runs of bias and vco at tt and ss on the tree of
the commit that widened the tuning chain.
