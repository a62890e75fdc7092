Loop gain short in the 20 ps step
=================================

The transistor loop's step response fitted 0.655 of the loop gain that the block gains predict. The gain bench now measures the charge into vctrl per reference cycle against timing error, Q(e), with the real ring, pulser, sampler and pump at trim 16, the vco and the pump output held at the lock voltage of N = 14.

The small-signal slope at the null is not short. At tt it is 0.0556 fC/ps, 1.05 times the 0.0527 fC/ps that the pump bench's gm x D and the ring's Kpd predict, with Kpd measured at 1.13 V/rad. The shortfall is compression: at tt the charge is 0.875 fC at 20.7 ps and 0.957 fC at 55.7 ps, so a ring 25 ps late of the null gets 0.63 of the small-signal charge. This confirms the large-signal explanation, and no change of the pump or of T0 follows from it. Bandwidth and phase margin use the slope at the null, and the model's step uses Q(e).

.. list-table::
   :header-rows: 1

   * - Corner
     - Null (ps)
     - Slope (fC/ps)
     - Charge at +20 ps (fC)
     - Charge at -55 ps (fC)
   * - tt
     - -4.0
     - 0.0556
     - 0.875 (20.7 ps)
     - -0.934 (-52.9 ps)
   * - ss
     - -5.4
     - see the ss run
     - 0.583 (17.5 ps)
     - -0.728 (-57.3 ps)

Seen in ``signoff sim signoff/chobrel.toml gain --corner tt`` and ``--corner ss``, on the schematic, with the sampler then in the working tree. The ff run was not finished when this note was written.
