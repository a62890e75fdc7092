Trim error at code 1, fast and hot
==================================

At the ff_hot_low crossing (ff, 0.665 V, 125 °C) the pump static bench gave gm
at code 1 4.18 % above a sixteenth of gm at code 16, against a limit of 4 %.
Code 2 was 2.06 % high and codes 3 and above 1.5 % or less.

Two effects of the trim switches move gm at low codes, in opposite directions.
The off switches of the unused legs leak from the source node into their legs.
At code 1 the 30 unused fins raise gm from 0.1362 to 0.1486 uA/V, 9 %, in a
scratch DC sweep with and without them. The live switch sits at the input
device's source, which at code 1 is about 0.4 V, so it has only 0.25 V of gate
drive. Its resistance then grows as the source follows the input, and without
the unused legs code 1 read 4.5 % low. At higher codes the source sits lower
(0.31 V at code 31), so both effects fade. With 40 nm lvt switches the leakage
wins at fast transistors and 125 °C. Rvt switches of the same size starve the
live switch further and put code 1 at -14.6 % in the same sweep.

The trim switches now have 60 nm channels, still lvt and with the same fins. A
longer channel cuts the leakage that the drain voltage induces in the off
switches and raises the live switch's resistance, and 60 nm places the two hot
crossings on either side of zero. The cold corners barely move, because their
error comes from the input device's 1/gm, which all legs share.

.. list-table:: Code 1 error against channel length, scratch DC sweeps of the schematic
   :header-rows: 1

   * - Length
     - ff_hot_low (%)
     - ss_passives_low (%)
     - ss_cold (%)
   * - 40 nm
     - +4.19
     - +1.02
     - +2.74
   * - 50 nm
     - +2.33
     - -0.40
     - +2.73
   * - 60 nm
     - +1.01
     - -1.46
     - +2.67
   * - 70 nm
     - -0.08
     - -2.39
     - +2.62
   * - 100 nm
     - -2.67
     - -4.75
     - +2.53

.. list-table:: Worst trim error over codes 1 to 31 on the schematic, before and after the change
   :header-rows: 1

   * - Corner
     - Before (%)
     - After (%)
   * - tt
     - 2.23
     - 1.95
   * - ss
     - 2.07
     - 0.77
   * - ff
     - 2.32
     - 2.25
   * - ss_cold
     - 2.76
     - 2.67
   * - ff_hot_low
     - 4.18
     - 0.95
   * - ss_passives_low
     - 1.10
     - 1.46
   * - ff_passives_high
     - 2.11
     - 2.09

Every row of the pump and pump static benches that was met before is still met
at every corner and crossing. The held-difference droop, which is missed at ss
and at the hot crossings for other reasons, moved from 6.00 to 5.97 mV at ss
and from 10.52 to 10.44 mV at ff_hot_low, and from 0.674 to 0.696 mV at ff.
The gain at 0.4 V of input against 20 mV fell from 0.948 to 0.938 at ss. The
charge sunk for an early ring at ss rose from 0.224 to 0.230 fC. At tt gm x D
is 0.536 uA/V against 0.539 uA/V. The gain bench at tt gives a bandwidth of
7.54 to 8.04 MHz against 7.56 to 8.06 MHz and a phase margin of 58.77 to 58.81
deg, as before. Its first cycle after a step in held value delivers 1.43 of
the step's settled charge against 1.31, and td stays at the gate's centre,
0.674 ns.

The trim switches were first moved to the foot of each leg as rvt devices,
which gives them full gate drive and less leakage. The worst trim error was
0.72 % at ff_hot_low in a scratch sweep and 2.46 % at tt, but the pump bench
missed two rows, as the note "Trim switches at the foot" records for the same
arrangement. The charge sunk for an early ring was 0.1998 fC at ss, against at
least 0.2 fC, the held difference drooped 1.24 mV at ff, against at most 1 mV,
and the code 8 ratio was 0.5243 at ff, against at most 0.525.

Seen in ``make crossings``. The figures before the change come from ``signoff
sim signoff/chobrel.toml pump_dc pump --corner tt,ss,ff -j 2 --out
/work/runs/trim_signoff_before`` and ``signoff sim signoff/crossings.toml
pump_dc pump --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 2
--out /work/runs/trim_cross_before``, on the tree of commit 1239845. The
figures after it come from the same commands with ``--out
/work/runs/trim_signoff`` and ``--out /work/runs/trim_cross``, and the foot
switches' figures from ``--out /work/runs/trim_attempt1_signoff``. The gain
figures come from ``signoff sim signoff/chobrel.toml gain --corner tt -j 1
--out /work/runs/trim_gain_tt``, against ``/work/runs/filter_gain_tt`` before
the change. All figures are on the schematic.

Taken back
----------

With the 60 nm switches, the loop bench at ff stopped in its charge pre-run: ngspice found no operating point for the deck with the ring disabled ("Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had failed). The same deck with the switches at 40 nm finds it, and so does the gain bench's charge pre-run at ff with 60 nm (whole sign-off of a48a7d2, and ``signoff sim signoff/chobrel.toml loop --corner ff`` after it). The switches are back at 40 nm, so the trim error at ff_hot_low is again 4.18 %, and the case stands in the pending list. The 60 nm switches remain the mend once the loop deck's operating point at -40 °C is made robust to them.
