Held difference droop near the rails at 125 C
=============================================

Once the ring stand-in of the pump bench had the measured slope of 1.11 V/rad,
the held difference for a ring 20 ps late drooped 6.0 mV over a reference
period at ss, against the 1 mV of the hold_droop row. It drooped 0.20 mV at tt
and 0.67 mV at ff.

The held nodes now sit at 0.06 V and 0.61 V, close to the rails, while the
ring's outputs swing from rail to rail. At 125 C the sampler's off switches
leak about 5 nA toward the ring, and both held nodes move about 1 mV/ns toward
mid-supply. The earlier stand-in held the nodes at about 0.2 V and 0.47 V.

The pump does not cause it. The same droop appears with the previous
``gm_pump`` and with the pump replaced by 1.5 fF capacitors. The fix belongs in
the sampler's switches, and the row stays missed at ss until then.

Seen in the pump bench at ss, and in scratch transients of the same deck with
the previous pump and with no pump.
