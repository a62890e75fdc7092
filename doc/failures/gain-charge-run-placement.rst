Charge runs miss the null with doubled wire loads
=================================================

With every wire load doubled, the gain and noise benches stopped at ss in their charge runs. The gain bench ended "no step in held value lies within 15 ps of the null", and the noise bench ended "Q(e) crosses zero going up 0 times". Both benches ran at tt and ff, and at ss with nominal loads.

The charge run places each reference edge from the pre-run's ring crossings and from the delay between the reference and the closing of the sample, which the pre-run measures with its one edge at an arbitrary phase of the tap. The pulser's delay moves with that phase (see "First sampling error off by 1.8 ps"). At ss with doubled loads the pre-run's sample fell 85 ps before a ring crossing and gave a delay of 87.0 ps, while near the null the delay is 82.7 to 83.3 ps. Every edge therefore landed 3.7 to 6 ps late, against at most 0.7 ps for the first edge at nominal loads. The noise bench's levels of -15 to +12 ps landed between -11.3 and +14.7 ps, all above a null near -13.5 ps, so every settled charge was positive. In the gain bench the two steps near the null ended 15.4 and 15.7 ps from it, just outside the 15 ps span of the settling share.

The charge run now checks its first pass before it analyses it. The pass is run again when its first edge lands more than 2 ps from its level, when no settled point lies within 12 ps of the null on one side, or when no step in held value lies within 15 ps of the null. A first pass without a null crossing gives its null by carrying the line through its two end points on to zero. In the second pass every level is moved by the distance between that null and -10 ps (the tt null, around which the levels are written), and each edge is aimed off its level by what its own cycle missed by in the first pass. There is never more than one second pass. The noise bench also ends its run with two cycles at -21 ps, so its levels reach past the null at ss even when the edges land late. These cycles come last, so the cycles before them keep their history.

.. list-table:: Second pass at ss with doubled wire loads
   :header-rows: 1

   * - Figure
     - gain bench
     - noise bench
   * - first edge of the first pass
     - +3.87 ps
     - +3.70 ps
   * - null found by the first pass
     - -14.0 ps
     - -13.7 ps
   * - first edge of the second pass
     - -0.11 ps
     - -0.29 ps
   * - largest miss of any edge in the second pass
     - 2.40 ps
     - 2.06 ps
   * - null and slope of Q(e)
     - -13.67 ps, 0.0423 fC/ps
     - -13.53 ps, 0.0423 fC/ps
   * - bandwidth and least phase margin (model)
     - 7.38 to 8.33 MHz, 57.67 deg
     -
   * - cold start, slowest ratio (model)
     - 8.73 us
     -
   * - random jitter, worst ratio (model estimate)
     -
     - 18.31 ps

At nominal loads no first pass is run again at any corner, and the gain bench's figures are unchanged. The noise bench's slope now includes the point at -21 ps where it lies within 12 ps of the null. This raises the slope from 0.0549 to 0.0565 fC/ps at tt and from 0.0383 to 0.0403 fC/ps at ss, and the worst-ratio jitter moves from 19.47 to 19.23 ps at tt and from 16.77 to 16.41 ps at ss. At ff it stays at 17.76 ps. The two cycles add about 5 % to the noise bench's CPU time. Where a second pass runs, it costs one more charge run, 1.1 to 1.2 CPU minutes at ss.

Note that the slope is a straight-line fit, so it depends on where the settled points lie around the null. At ss with doubled loads the gain bench's fit holds one point 7.0 ps below the null and two above it, and gives 0.0423 fC/ps. The two points above the null alone give 0.0406 fC/ps. At nominal loads two of the three points in the fit lie above the null, so you should read part of the change in slope between nominal and doubled loads at ss as this effect.

Seen in ``signoff sim signoff/chobrel.toml gain noise --corner ss --at cwire=0.15e-15,0.3e-15`` (``make wire-loads``), on the schematic. The fix was checked with the same call and with ``signoff sim signoff/chobrel.toml gain noise --corner tt,ff``, on the schematic with model figures from those runs.
