Ring spread under mismatch above its 3 % target
===============================================

The ring at fixed codes (band 16, vctrl at vdd/2, tt) was run under ten
threshold draws with the design's sigma on every device of the ring deck,
with the drawn copies of ``chobrel.mismatch`` in a scratch script under
``build/``. The bias and ring_control of the second pass bring the spread
from 2.98 to 5.92 GHz (first transistor loop) to the figures below, against
a target sigma of about 3 %.

======================================= =========== ====================
design                                  sigma       range over ten seeds
======================================= =========== ====================
no mismatch                                         3.704 GHz
fix_n copied by a 320 nm, 148-fin pmos  5.29 %      3.504 to 4.092 GHz
fix_n copied by a 40 nm, 44-fin pmos    4.75 %      3.509 to 4.000 GHz
======================================= =========== ====================

The seeds follow the fixed lines. The fix_p line diode N11 has 22 fins at
40 nm (4.8 mV sigma) and the fix_n diode N13 44 fins (3.4 mV), and each
millivolt on a line moves the ring by roughly 0.6 %. A long copy of fix_p
made it worse, because its higher gm/I turned N11's offset into twice the
current step on the nmos side that the ring's own pmos saw, so the copy is
now a 40 nm device like the ring's. The line diodes cannot simply widen: the
fix_p diode's current comes through the filtered mirror N10, whose gate
current already uses most of the 50 pA allowed at ff and 125 C.

A larger fix_p diode needs either a lower filter resistor with a larger
capacitor, which the bias step must still charge, or a current gain after the
filter that does not add its own offset. Neither is built.

Seen in scratch ten-seed runs of the ring deck at tt on the trees of the
commit that widened the tuning chain and of the commit after it.
