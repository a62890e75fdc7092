Pump current a third low
========================

With the 10 uA bias stand-in, the up current was 13.5 uA at tt with vctrl at
0.2 V and 6.4 uA at ss with vctrl at 0.5 V, against 20 uA.

A 4-fin pfet enable switch in the source of the 40 nm mirror device dropped
23 mV. The mirror runs near weak inversion, where 23 mV is about a quarter of
the current. A one-fin switch to vctrl needed 0.18 V at tt with vctrl at
0.35 V, which left the mirror device 0.15 V and pushed it out of saturation
at the top of the range.

Enable now acts only through the steering gates, which open both switches of
each side while en is low, so the mirror source sits on vdd. The switches to
vctrl have 4 fins. The up current is 15.9 to 18.7 uA at tt and 12.9 to
17.4 uA at ss over the control range.

Seen in scratch runs of the fll_pump bench at tt and ss.
