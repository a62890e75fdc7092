Control diode out of headroom at ss
===================================

With a 6-fin pmos diode in ring_control carrying 65 to 100 uA, starve_p fell
to 0.12 V at ss and to 0 V at 100 uA, so the pmos starve devices were fully
on and the ring's rising edges no longer followed the reference current.
The diode and its nmos counterpart now have 13 fins each (about 5 uA a fin),
starve_p stays near 0.3 V at every corner, and the ring's starve devices
were raised to 520 fins to keep the 40:1 ratio.

Seen in a scratch sweep of the reference current (50 to 100 uA) at ss with
an ideal current source in place of ring_control's sinks.
