Ring period counter output glitch
=================================

The single-phase flops in ``ref_pulser`` dipped their output from vdd to about
0.33 V at every tap edge whenever a high output stayed high. The dip came from
the output stage, whose clocked nfet pulls down until the precharged node
``y`` has discharged. With the window taken as the nand of two high outputs,
each dip cut a notch into the pump gate.

The fix has two parts. The evaluate and foot nfets of each flop have 2 fins,
so ``y`` falls first and the dip stays above 0.62 of vdd at every corner
(0.41 V at ss). The window
is now the nor of ``count1`` and ``count5``, which are both low while the gate
is open, and a low output never glitches. An inverter ahead of the fifth flop
gives ``count5`` that polarity.

Seen in a scratch transient of the pulser at tt, 4.2 GHz tap, with the first
flop chain and a nand window.

The pulser was later rebuilt with pass-gate latches to cut its device count, so these flops no longer exist.
