Preset ladder leakage into vctrl
================================

With no preset asserted, the loop filter drove 370 nA into vctrl at ss. With
the pump's gm times duty of 2 uA/V, that would hold the sampler 0.18 V off its
lock point.

The ladder floated when idle, and its potential settled where the leakage of
the large end switches balanced. The top pfets leaked more than the bottom
nfets at 125 C, and the difference went through the preset switches into
vctrl. One rvt switch at each end still left 46 nA.

Each end of the ladder now has two switches in series with a small clamp on
the node between them, to vss at the top and to vdd at the bottom. Each inner
switch then sees a negative gate drive and the ladder takes its potential from
vctrl. The leakage into vctrl is under 2 nA at every corner.

Seen in a scratch operating point of the filter at ss, with vctrl held at
0.2, 0.35 and 0.5 V.
