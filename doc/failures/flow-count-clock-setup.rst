Gated counter too slow for count_clk
====================================

The first pass of the flow missed setup on ``count_clk`` by 290 ps at the slow Liberty corner, after the tree was built and timing repair had run. Every failing endpoint was a bit of the gated counter.

The kit's flip-flop with asynchronous reset takes about 90 ps from clock to output at the slow corner, which leaves about 310 ps of the 0.45 ns period for logic. The increment of the 12-bit count was mapped to a chain of half adders, at about 45 ps a bit, so the carry into the top bits arrived after 600 ps. Mapping the adder with ABC instead of the half-adder cells still left a chain of OR gates and a miss of 96 ps, and writing each bit's carry as a wide AND was turned back into the same half-adder chain by synthesis.

The counter now counts in three 4-bit digits. Each digit has a flag that is set while the digit is all ones, updated with the digit itself, and a digit steps when every digit below it is full. No carry then runs through more than one digit within a period. The count, its restart at 1 when the window opens and its hold at the top are the same as before on every edge, which a random comparison of the two counters over 26,000 cycles in Icarus showed, saturation included.

Seen in the flow bench (``python -m chobrel.flow``), in the log of clock tree synthesis.
