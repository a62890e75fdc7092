Pump offset that followed vctrl
===============================

With plain current mirrors at the output of ``gm_pump``, the current at zero
input went from +120 nA at vctrl = 0.2 V to -310 nA at 0.5 V at tt. That is an
input offset of up to 32 mV, or about 3 ps of static phase offset.

The ASAP7 devices keep their output conductance as the channel gets longer:
a 300 nm pfet still changed its current by 8 % between 0.2 V and 0.5 V of
drain voltage, so longer mirrors did not help.

Each mirror device is now a self-cascode, a low-threshold device over a
100 nm device with the same gate. The offset stays within 71 nA at tt and 92 nA
at ff over the whole control range, about 0.8 ps of static phase offset.

Seen in a scratch DC sweep of the pump over vctrl at tt, ss and ff.
