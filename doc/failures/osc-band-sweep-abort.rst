Band sweep aborted at tt on a static node
=========================================

The osc bench stopped at tt with "timestep too small" in its band sweep
(``bands.sp``, 163 ns through every band at three control voltages). The step
fell from 4.76 ps to 6e-24 s within one time point at 147.3 ns, naming
``xbias.en_b``, the enable inverter's output, which sits at 0 V for the whole
run. The same deck at ss and ff ran through. CI stopped the same way, so the
osc rows had no tt value there. Gear integration moved the abort to 27.8 ns,
and a 4 ps step moved it to 32.5 ns on ``xload_div.n_m0_d``, another quiet node.

With ``cshunt=1e-18`` every node gets 1 aF to ground, over a hundred times
below the 0.15 fF wire load of each internal net, and the deck runs through.
Every deck written by ``chobrel.deck`` now carries it. The osc figures at ss
moved by less than 0.1 % (least overlap 46.54 % to 46.53 %, highest lock
voltage 72.16 % to 72.21 %). The band sweep also takes fewer rejected points,
and the osc bench fell from 8.5 to 4.3 CPU minutes at tt and from 5.6 to
3.8 at ss.

Seen in ``signoff sim signoff/chobrel.toml osc --corner tt,ss,ff`` before the
change, in scratch reruns of its ``bands.sp`` with gear, a 4 ps step and
``cshunt``, and in ``signoff sim signoff/chobrel.toml osc --corner tt,ss``
after it.
