Drift at fixed codes from the ring core
=======================================

The osc bench gave a drift of +1309 ppm/C at tt (band 14 at vdd/2, 25 and
45 C) where the first transistor loop gave +231 ppm/C. The ring core runs in
weak inversion (K = 16, I R of 99 mV, close to n kT/q ln K), so its current
is nearly proportional to absolute temperature, and the CTAT share is about a
fifth of the fixed chain, against half before.

The CTAT share cannot simply grow back. Its device has vdd as gate drive, so
its current rises 3.7 times from ss to ff, and ff is also the cold corner. With
the CTAT share doubled (16 fins, and 430 fins on the reference mirror to keep
tt) band 0 at the bottom of the control range ran at 3.49 GHz at ff, past the
3.24 GHz that the band plan's margin allows. The present balance keeps the
margin (band 31 at the top 5.47 GHz at ss, band 0 at the bottom 2.88 GHz at
ff) and leaves the drift high. The temperature ramps of the bring-up cases
are sized from this figure.

This is not fixed. A temperature-compensated reference that does not follow
vdd and process, for example a CTAT share built from a threshold-referenced
current in place of a gate at vss, is the next step.

Seen in ``signoff sim signoff/chobrel.toml osc --corner tt`` on the tree of
the commit that widened the tuning chain, and in scratch copies of the band
deck at ss, ff and tt at 45 C.
