Pump charge measured at one ratio only
======================================

The gain bench measures Q(e) once, at the lock point of N = 14, and the model used that curve unchanged at every ratio. The held voltage follows the ring's phase, and the gate lasts four ring periods, so at a lower ratio the same timing error holds less voltage for a longer gate. About the null the curve stretches in both error and charge by 14 / N, and its slope stays the same. At N = 12 the pump therefore compresses later and delivers more charge than the N = 14 curve says, and at N = 16 it delivers less.

A run at ss in band 21 at 0.370 V (the lock point of N = 12) confirmed this.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 14 measured
     - N = 12 measured
     - N = 12 from N = 14, stretched
   * - Null (ps)
     - -13.2
     - -13.4
     - -13.2
   * - Slope at the null (fC/ps)
     - 0.0381
     - 0.0386
     - 0.0381
   * - Charge at +51 ps (fC)
     - 0.730
     - 0.856
     - 0.847
   * - Charge at -56 ps (fC)
     - -0.703
     - -0.817
     - -0.787

`chobrel.model.LoopParameters` now takes the ratio at which the curve was measured (`curve_ratio`) and stretches the curve about its null to its own ratio. Bandwidth and phase margin do not move, because they use the slope. The cold start at ss locks at every start of N = 12 with the stretched curve. At N = 16 the curve is weaker than before.

Seen in a scratch run of ``chobrel.charge.measure`` at ss (band 21, 0.370 V) beside the ss gain bench. That run needed a period window of 1.5 ns, because ``chobrel.charge.PERIOD_WINDOW`` (1 ns) holds only three crossings of a 3.6 GHz ring.
