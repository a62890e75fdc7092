Ring frequency under mismatch
=============================

With delvtrand drawn for every device, the buffer bench's ten seeds move the
loaded ring far from its nominal frequency at fixed codes. At tt, band 21 and
the mid preset run at 4.38 GHz with no mismatch and at 2.98 to 5.91 GHz over
the seeds (ss: band 28, 4.44 GHz, seeds 2.96 to 5.38 GHz). These figures come
from ``signoff sim signoff/chobrel.toml buffer`` on the working tree
(schematic).

The frequency follows the draws of the bias's 2-fin, 40 nm mirror devices
most, whose threshold sigma is 16 mV. Seed 4 has +26.6 mV on xbias.N3 and
runs at 2.98 GHz, and seed 6 has -40.8 mV there and runs at 5.91 GHz. The
beta multiplier sets its current by the difference of two gate voltages across
its resistor, so an offset in either device adds to that difference directly,
and the starving currents mirrored from it follow.

Band 31 runs at about 5.6 GHz at tt with no mismatch, so a seed like seed 4
can't reach 4.2 GHz at the mid preset in any band. The band plan, the gain
count and the trim hold only at the nominal bias. No fix is designed yet:
larger or longer devices in the bias and ring_control would narrow the
spread, and the osc and gain benches would need seeds of their own to show
it.
