Slower switches move the sampling instant
=========================================

Low-leakage sampling switches cut the held-difference droop at ss but moved
the instant at which the sampler opens. With rvt switches (8 fins, the pfets at
40 nm) driven directly by ``sample`` and ``sample_b``, the droop at ss fell from
6.0 mV to 1.1 mV, but the switches opened about 3 ps earlier on the pulse's
slow falling edge, and the charge sunk for a ring 20 ps early fell to 0.09 fC
against the 0.2 fC of the pump_sign_early row.

Driving the switches through one local inverter each, so that they open on a
sharp edge at about the middle of the pulse's fall, gave 0.47 mV of droop at
ss, 0.20 mV at tt and 0.25 mV at ff, and kept every sign row. It moved the
null by about 10 ps toward the nominal crossing, so the 20 ps late case now
holds smaller differences. At ff the charge at code 8 over code 16 then rose
from 0.515 to 0.527, over the 0.525 of the trim_ratio_8 row, and at tt the
pump gain rose from 0.541 to 0.556 uA/V against its 0.56 limit. A DC sweep of
gm_pump at ff gives a ratio within 0.5 % of one half for held differences of
0.3 to 0.6 V, so the excess comes from charge moved in each gate, not from the
pump's static transfer. The sampler is unchanged until that is found.

Seen in the pump bench at tt, ss and ff with scratch copies of the sampler,
and in a scratch DC sweep of gm_pump at ff.
