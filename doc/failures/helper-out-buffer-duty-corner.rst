Buffer duty cycle moved with the corner
=======================================

With equal pfet and nfet fins in every stage and a 24-fin output stage, the
duty cycle at 4.2 GHz was 49.0 % at tt, 46.8 % at ss and 49.7 % at ff. The
swing at ss reached only 97 % of the supply.

The pfet is 10 % weaker than the nfet at tt and 17 % weaker at ss, and the
output stage's 50 fF load made its rise and fall delays much longer than
those of the stage before it, so the two did not cancel.

The output stage now has 38 pfet and 32 nfet fins and the stage before it 12
of each, chosen by a sweep so that the corner shifts of the last two stages
cancel. The duty error is at most 0.6 points at 3.6, 4.2 and 4.8 GHz at every
corner. With ten fixed mismatch seeds at tt the worst error is 0.84 points,
and 1.15 points with 40 ps input edges.

Seen in scratch sweeps of the buffer sizes with the out_buffer bench at tt,
ss and ff.
