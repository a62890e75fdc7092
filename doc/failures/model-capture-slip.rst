Capture slips at the drift the hand-over admits
===============================================

The pull-in hands over to capture after one 32-cycle window in which the helper stayed quiet inside the narrow zone. With a 63 ps zone that admits a drift of up to about 4 ps a cycle, and the cold starts in the model left between 0.23 and 2.8 ps a cycle.

The sampler's pump compresses past about 10 ps of timing error, so it gives at most about 0.8 fC a cycle. At 4 ps a cycle of drift it needs close to 100 cycles to take out the frequency error, and the divided edge slips whole ring periods meanwhile. With the sampler's null swept over 32 points of one ring period and the start at the narrow zone less 20 ps, the edge went out to 568 ps at N = 12, 727 ps at N = 14 and 862 ps at N = 16 at 4 ps a cycle. The listed-miss test, with 16 points and 3.9 ps a cycle, gives 849 ps at N = 16. At 2 ps a cycle it stayed within 257 ps, inside the wide zone's lower bound of 300 ps.

An edge past the wide zone sets `fired`, which ends the attempt, and a second attempt takes the cold start past 10 us. The pull-in now hands over after two quiet windows (the ``CONTROL.quiet`` field, reset value 2), which halves the admitted drift to 1.97 ps a cycle with a 63 ps zone. At that drift ``test_capture_at_the_admitted_drift`` gives 256 ps at N = 12 and 216 ps at N = 16, inside 300 ps, so the listed miss is gone. The gain bench's cold start at ss, where the slip first cost a retry, locks every start offset at every ratio in 8.84 us or less (Cold start slips out of the wide zone at ss).

Seen in a scratch sweep of `chobrel.model.capture_excursion` and in `test_capture_stays_inside_the_wide_zone` and `test_capture_at_the_admitted_drift`, with the tt loop figures and a pump curve compressed to 0.65 of its slope at 20 ps.
