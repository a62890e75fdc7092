Flow bench over its CPU budget
==============================

The flow bench was planned at about 5 CPU minutes, and the first complete run took 12.2. The whole sign-off must stay under 160 CPU minutes.

The logic maps to about 3,200 cells before placement and 4,200 after it, of which 566 are flip-flops with asynchronous reset. Each of those needs a tie cell for its unused set input and most need an inverter on their only output, which is inverted. The detailed router spends about a minute on pin access, and its first two passes over the whole block take about 3 CPU minutes each, whatever the placement density (35 % with a density of 0.45 and 50 % with 0.60 took the same time a pass). Global routing computes pin access once more for another minute. Synthesis, floorplan, placement, the tree and the final report take about 2 CPU minutes together.

Routing only up to M5 saved about 4 % a pass, so the stock layers were kept. A run with margins of 20 and 15 ps took 11.5 CPU minutes, and the run with the final margins of 50 and 30 ps took 15.6, of which 10.8 in the detailed router. The bench's CPU time stays above its budget, and so does the fault that reruns it.

Seen in the flow bench (``python -m chobrel.flow``) and in runs of ``flow/run.sh`` with other floorplans.
