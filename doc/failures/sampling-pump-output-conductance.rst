Pump offset that followed vctrl
===============================

With plain current mirrors at the output of ``gm_pump``, the current at zero
input went from +120 nA at vctrl = 0.2 V to -310 nA at 0.5 V at tt. That is an
input offset of up to 32 mV, or about 3 ps of static phase offset. Plain
mirrors with 28 kOhm source resistors, tried later to save devices, still went
from +115 nA to -72 nA at ss.

The ASAP7 devices keep their output conductance as the channel gets longer.
A 300 nm pfet still changed its current by 8 % between 0.2 V and 0.5 V of
drain voltage, so longer mirrors did not help. A source resistor raises the
output resistance only by its drop over n kT/q, and the headroom at the ends
of the control range allows about 50 mV.

Each mirror device is a self-cascode, a low-threshold device over a 100 nm
device with the same gate. The offset at zero input stays within 57 nA at tt,
62 nA at ss and 74 nA at ff over the whole control range.

Seen in scratch DC sweeps of the pump over vctrl at tt, ss and ff, and in the
pump static bench.
