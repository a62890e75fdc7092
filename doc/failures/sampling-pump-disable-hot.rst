Pump current with en low at 125 C
=================================

With en low, a 0.3 V input and the gate open, the pump drove 65 nA into
vctrl at ff, 125 C and 0.665 V, over the 50 nA limit, and 32 nA at ss.

The enable switch stopped the reference, but ``tail_bias`` still sat at
30 mV, and the tails leaked through the input pair. With the input unbalanced,
nearly all of that leakage crossed one side of the pair, and the mirrors
copied it to the output.

The tails, their diode and the follower's tail now share a foot node, and a
16-fin rvt switch gated by en joins it to vss. With en low nothing but that
switch's leakage reaches the tails. The output current with en low is 4.7 nA
at ff, 125 C and 0.665 V and 1.7 nA at ss. With en high the foot sits 8 to
15 mV above vss, and since the diode shares it, the tail currents do not
change.

Seen in the pump static bench at ff, 125 C and 0.665 V, and at ss.
