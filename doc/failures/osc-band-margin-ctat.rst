Band plan margin lost to the CTAT share's corner spread
=======================================================

With the first cut of the split oscillator, band 0 at the bottom of the
control range ran at 3.387 GHz at ff and band 31 at the top at 5.021 GHz at
ss. The band plan needs 10 % of margin at both ends, so at most 3.24 GHz and
at least 5.28 GHz, and both ends missed.

The fixed chain summed a share mirrored from the 2-fin bias with a CTAT share
from a long pmos whose gate sits at vss. With its gate drive equal to vdd,
the CTAT device runs 2.4 uA at ss, 4.6 uA at tt and 9.0 uA at ff, a spread of
3.7 against 1.18 for the mirrored share, because ff is also the cold, fast and
high-supply corner. The line current followed it from 114 uA at ss to 196 uA
at ff.

The fix is a ring core of long devices in the bias (beta multiplier with
K = 16, I R near 100 mV), whose current is 11.0 uA at ss, 9.9 uA at tt and
9.8 uA at ff, with the CTAT share cut to about a fifth of the chain. In
scratch band runs with this chain band 0 at the bottom reads 2.82 GHz at ff
and band 31 at the top 5.40 GHz at ss. The drift at fixed codes rises with
the smaller CTAT share (Drift at fixed codes from the ring core).

Seen in ``signoff sim signoff/chobrel.toml vco_bands`` at ss and ff on the
first cut, and in scratch copies of the same deck at tt, ss and ff.
