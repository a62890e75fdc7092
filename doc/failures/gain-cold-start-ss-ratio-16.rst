Cold start at ss and N = 16 restarts on the split-starving ring
===============================================================

In the whole sign-off of 204c23c the gain bench's model cold start at ss
locked at N = 12 to 15 in 8.20 to 8.73 us, but at N = 16 one of the 16
pull-in start offsets ended with the pfd firing in capture, so the logic
starts again from bias and the slowest start takes 15.12 us against
10 us. The first ring locked every ratio at ss in 8.52 to 8.84 us.

The inputs that changed are the split-starving ring's: Kvco at ss of 0.95
to 1.15 GHz/V, ring poles of 0.005 and 0.039 ns in place of about 0.16 and
1.3 ns, and a Q(e) whose null lies at -15.6 ps with a slope of
0.0413 fC/ps and a plateau of about 0.7 fC. A capture whose excursion
leaves the 696 ps wide zone in one start offset points at the helper's
hand-over or the capture's large-signal swing, the same mechanism as the
cold starts at the crossings (Cold start past 10 us at the crossings), and it was not
traced here. The row fails CI.
