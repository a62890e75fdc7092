Wide dead zone differed by polarity at ss
=========================================

At ss the wide zone was 630 ps with the reference leading and 582 ps with the
divided edge leading. At tt and ff the two agreed within 10 ps.

The wide capacitor was joined to the ramp through a transmission gate. At ss
its on-resistance was close to the 20 kOhm ramp resistor, so the capacitor
lagged the ramp and emptied slowly. When the next pulse came 1.3 ns later it
still held 27 mV and the following zone was shorter.

The capacitor now hangs from the ramp, and a 4-fin nfet whose gate is
``wide`` grounds its bottom plate. With ``wide`` low the plate floats and adds
only its series parasitic to the ramp. The two polarities now agree within
11 ps at ss, and three devices and an inverter were removed.

Seen in scratch runs of the pfd bench at ss.
