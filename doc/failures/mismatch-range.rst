Oscillator range under mismatch
===============================

The mismatch bench runs the loaded ring with delvtrand drawn for every device
of the deck from ten fixed seeds. Band 0 at the bottom of the control range
must stay at or below 3.6 GHz for the highest seed, and band 31 at the top at
or above 4.8 GHz for the lowest seed. Both rows miss on the present cells.

.. list-table::
   :header-rows: 1

   * - corner
     - band 0 at 2/7 of vdd, highest seed
     - band 31 at 5/7 of vdd, lowest seed
     - the same with no mismatch
     - band 16 at the mid preset, spread and sigma
   * - tt
     - 3.827 GHz (seed 6), misses
     - 4.351 GHz (seed 4), misses
     - 2.752 and 6.083 GHz
     - 67.5 % and 19.0 %
   * - ss
     - 2.680 GHz (seed 6), meets
     - 3.541 GHz (seed 4), misses
     - 2.166 and 5.089 GHz
     - 56.1 % and 14.5 %
   * - ff
     - 5.233 GHz (seed 6), misses
     - 5.616 GHz (seed 4), meets
     - 3.407 and 7.014 GHz
     - 70.2 % and 22.4 %

The cause is the one given in Ring frequency under mismatch. The beta
multiplier's 2-fin, 40 nm mirror devices have a threshold sigma of 16 mV, and
every starving current in the ring is mirrored from them. Seed 4 draws
+26.6 mV on ``xbias.N3`` and runs slowest at every corner, and seed 6 draws
-40.8 mV there and runs fastest. The whole band plan moves with the bias, so
at fixed codes seed 6 runs 1.85 to 2.0 times as fast as seed 4, far more than
the nominal ring's margin at either end of the range.

No fix is in the cells yet. The second pass of the oscillator gives the bias
core and the ring's fixed chain long devices that carry DC only, for a ring
frequency sigma of about 3 % at fixed codes. The mismatch bench will show
whether that closes both rows.

The figures come from ``signoff sim signoff/chobrel.toml mismatch --corner tt``,
``--corner ss`` and ``--corner ff`` on the tree of 8f46467 (schematic). The
bench took 2.89, 2.79 and 3.51 CPU minutes. At ff, all three runs of seed 5
collapsed their 3 ps step once and ran through at 2 ps.
