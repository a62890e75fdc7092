Pump current with en low
========================

With en low the pump still drove 21 nA into vctrl at ss. The reference diode
stopped, but ``tail_bias`` floated, and at 125 C the 94 fins of tail devices
passed enough current to unbalance the output mirrors.

An inverter on en now drives an nfet that grounds ``tail_bias`` while en is
low. The output current with en low is under 15 nA at ss and under 1 nA at tt.

Seen in the pump static bench at ss.

The pump was later rebuilt around one shared input pair to cut its device count, so these weights no longer exist in this form.
