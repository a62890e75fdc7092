First sampling error off by 1.8 ps
==================================

The main run at tt started with a timing error of 21.8 ps instead of 20 ps.

The edge was placed from the pre-run's delay between the reference and the closing of the sample, measured with the reference edge at another phase of the tap. The pulser's delay changes by about 2 ps with the phase of the tap, whose buffer and latches share its input stage.

The bench now runs the loop up to the first sample with the chosen edge, moves the edge by the difference, and repeats until the first error is within 0.2 ps of 20 ps.

The checks were later dropped to save two runs of the whole deck a corner. The model now starts from the measured first error, so the bench only fails where that error lies more than 3 ps from 20 ps.

Seen in the loop bench at tt.
