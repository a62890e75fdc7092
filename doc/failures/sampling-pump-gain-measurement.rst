Pump gain read from the 20 ps errors
====================================

The pump bench took gm x D from the slope between the runs with the ring
20 ps late and 20 ps early. With the measured ring slope those runs hold
-0.57 V and 0.24 V, and the slope gave 0.497 uA/V at tt, 8 % under the
small-signal 0.541 uA/V.

The sampling instant lies about 12 ps before the 50 % point of ``sample``, so
the late run lands far down the ring's edge, where the pump compresses.

The bench now places two more runs 4 ps either side of the ring position that
nulls the held difference, found from the early run and the stand-in's slope.
Their held differences are about -0.10 V and 0.12 V, and gm x D comes from
them. The 20 ps runs still give the sign rows.

Seen in the pump bench at tt.
