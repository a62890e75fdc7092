Stacked sampling switches trade droop for the sampling instant
==============================================================

The hold_droop row is still missed at ss, where the held difference for a ring
20 ps late droops 6.0 mV in a reference period. Stacked and T-switch forms of
the sampler cut the droop but moved the instant at which the sample is taken,
and none kept both the hold_droop and pump_sign_early rows at ss. The sampler
is unchanged.

In the pump bench at ss the held nodes sit within 20 to 60 mV of the rails.
A 1-fin device at 125 C with 0.6 V across it and no gate overdrive leaks the
currents below, so the 4-fin lvt switches of the sampler leak about 4.4 nA
into the low held node, almost all of it through the pfet.

.. list-table:: Off current of one fin at ss and 125 C, 0.6 V across, nA (schematic)
   :header-rows: 1

   * - device
     - 20 nm lvt
     - 20 nm rvt
     - 40 nm rvt
   * - nfet
     - 2.16
     - 0.31
     - 0.12
   * - pfet
     - 5.87
     - 1.03
     - 0.42

A series switch on the held side, with its middle node tied to vdd/2 while
the sample is off, removes the rail-to-rail swing from that switch. The held
node on the low side still sits at 17 to 30 mV, so the held-side nfet gets
almost no reverse gate voltage and leaks with about 0.3 V across it. Its width
sets the droop, and the same width sets how far the sampling instant moves
earlier. Leaving the middle node floating instead lets the outer switch's
charge drive the middle and held nodes past the rails at ff.

.. list-table:: Pump bench at ss with scratch samplers (schematic)
   :header-rows: 1

   * - sampler
     - hold_droop (mV)
     - pump_sign_early (fC)
   * - as built
     - 6.00
     - 0.221
   * - two 4-fin lvt pairs in series, middle floating
     - 2.84
     - -0.041
   * - 4-fin lvt on the held side, 8-fin lvt outer pair through local inverters, middle tied to vdd/2
     - 3.98
     - 0.099
   * - 4-fin lvt outer, 8-fin 40 nm rvt inner pair through local inverters, middle tied to vdd/2
     - 0.17
     - 0.128
   * - the same with a 12-fin inner pair
     - 1.06
     - 0.154
   * - the same with a 20 nm inner pair
     - 1.59
     - 0.129
   * - 4-fin outer, 8-fin inner, middle floating
     - 0.29
     - 0.102
   * - 8-fin outer, 6-fin inner, middle tied
     - 0.31
     - 0.171
   * - 8-fin outer, 8-fin inner, middle tied
     - 0.97
     - 0.198
   * - 8-fin outer, 12-fin inner, middle tied
     - 1.91
     - 0.235

The variant with a 4-fin outer and an 8-fin inner pair gave 0.54 mV at tt and
0.45 mV at ff, a pump gain of 0.558 uA/V at tt against the 0.56 limit, and
0.509 for trim_ratio_8 at ff. The last four rows were run with the present
``gm_pump``, the others with the earlier follower.

The trim ratio at ff moves with the sampler because of charge that does not
scale with the code. A ring 20 ps late at ff gives 1.235 fC at code 16 and
0.636 fC at code 8, so about 0.037 fC is common to both. With the held nodes
driven from sources at the same levels, it falls to 0.017 fC and the ratio to
0.507. The low side of the pump runs at a few nA, and its mirror is still
settling from the sample pulse when the gate opens, so a sampler that disturbs
the held nodes differently changes this charge.

Seen in the pump bench at tt, ss and ff with scratch copies of the sampler, in
a scratch pump bench with held sources in place of the sampler, and in scratch
operating points of single devices.
