Pump reference 14 % low
=======================

The reference nfet of ``gm_pump`` carried 4.3 uA instead of the 5 uA of the
unit device on ``bias_n``. Every tail, and the follower, ran 14 % low.

The en switch sat between the reference nfet's source and vss. Its 11 mV drop
degenerated the unit device, which is in moderate inversion.

The en switch now sits on the drain side, and the reference nfet's source is
at vss like the unit device's. The reference carries 4.9 uA at tt, ss and ff.

Seen in an operating point of the pump static bench at tt.
