Operating point singular in the sampler's dummy switches
========================================================

With ``ref_pulser`` and ``gm_pump`` giving every node a DC path, the pump
bench at ff still failed its operating point without ``rshunt``. Gmin
stepping, source stepping and the transient operating point all failed, and
ngspice named inner nodes of the sampler's dummy switches as singular.

The held nodes had no DC path while the sample was off, and the dummy
switches, which have drain and source on one node, add inner device nodes that
the stepping could not settle. A 10 GOhm resistor from each held node to vss
in ``gm_pump`` gives the held nodes a path, with under 0.1 mV of droop in a
reference period, but did not cure the dummy switches.

The pulser and pump benches keep ``.options rshunt=1e10``. With the dummy
switches removed in a scratch copy of the sampler, the same bench converged at
ff by gmin stepping alone.

Seen in the pump bench at ff without ``rshunt``, and in the same bench with
a scratch sampler that had no dummy switches.
