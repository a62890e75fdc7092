Idle pump leaked 4 nA at ss
===========================

In the idle state the pump leaked 1.6 to 4 nA out of vctrl at ss, in
proportion to the width of the sink switch. The sink's drain node sat at 0 V.

The pfet of the gate that opens the sink's dump had its drain and source
swapped, so the dump never opened. The sink then had no current path, its
drain fell to vss, and the sink switch saw the whole of vctrl at zero gate
drive.

With the gate corrected, the source and sink drain nodes idle at 0.32 to
0.36 V and both switches are held off with about 0.35 V of reverse gate drive.
The idle leakage is 9 pA at tt, 18 pA at ss and 14 pA at ff.

Seen in scratch runs of the fll_pump bench at ss.
