Trim leakage at 125 C
=====================

At ss the pump's gm at code 1 was 1.14 uA/V against 0.59 uA/V at tt, and the
code 8 to code 16 ratio was 10 % high.

The trim switches were lvt nfets. At 125 C each disabled weight still passed
tens of nanoamperes through its tails, and a pair at that current is an
undegenerated weak-inversion pair whose gm is comparable to the least weight.

The trim switches and their replica are now rvt. The code 1 gm at ss is
0.59 uA/V, and the ratios at every corner are within 4 % of the code ratio.

Seen in a scratch DC sweep of gm against trim code at ss.

The pump was later rebuilt around one shared input pair to cut its device count, so these weights no longer exist in this form.
