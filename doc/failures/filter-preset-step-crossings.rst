Preset step out of range at the passive crossings
=================================================

The preset ladder is five units, two units and two units again across the
supply, with a tee of two switches at each end. The end switches were sized
at 128 pfet fins and 96 nfet fins, and each end resistor was 1140 Ohm, so that
resistor and switches made 2.5 units at tt. At tt, ss and ff the preset step
was within 1.6 % of 4/14 of vdd. At the crossing corners it read -5.36 % at
ss_passives_low and +2.50 % at ff_passives_high, against a limit of 2 %.

The four end switches add about 223 Ohm to the 3.5 kOhm ladder at tt, 162 Ohm
at ff and 335 Ohm at ss. At ss the resistors are also high, and at ff they are
low, so at the sign-off corners the switches' share of the ladder changes
little. At the crossings the two spreads add. At ss_passives_low slow switches
meet resistors at 0.8 of nominal, and at ff_passives_high fast switches meet
resistors at 1.2. The step is two units of the whole ladder, so every ohm that
the switches gain on their tt share lowers the step by about 0.03 %.

The end switches now have three times the fins (384 and 288), which brings
them to about 74 Ohm at tt. Each end resistor is now 1205 Ohm. This places the
step error symmetrically between the two crossings rather than at zero at tt.
With 1210 Ohm the error was 0.18 % at tt and -1.60 to +1.02 % over every
corner and crossing. A scratch run with four times the fins and 1215 Ohm gave
-0.92 to +1.05 %, at a third more switch area and 4.89 nA of leakage, so it was
not taken.

.. list-table:: Filter bench on the schematic, before and after the change
   :header-rows: 1

   * - Corner
     - Step error before (%)
     - Step error after (%)
     - Mid error before (%)
     - Mid error after (%)
     - Settling before (ns)
     - Settling after (ns)
     - Leakage before (nA)
     - Leakage after (nA)
   * - tt
     - -0.08
     - +0.47
     - -0.06
     - -0.02
     - 102.6
     - 101.9
     - 0.12
     - 0.12
   * - ss
     - -1.60
     - -0.04
     - -0.48
     - -0.16
     - 146.7
     - 144.1
     - 1.89
     - 2.94
   * - ff
     - +0.51
     - +0.66
     - +0.17
     - +0.06
     - 71.0
     - 71.0
     - 0.16
     - 0.16
   * - ss_cold
     - +0.34
     - +0.60
     - -0.09
     - -0.03
     - 136.6
     - 136.0
     - 0.05
     - 0.05
   * - ff_hot_low
     - -1.53
     - -0.02
     - -0.04
     - -0.01
     - 78.0
     - 77.6
     - 3.03
     - 4.57
   * - ss_passives_low
     - -5.36
     - -1.32
     - -0.72
     - -0.23
     - 95.6
     - 91.7
     - 1.89
     - 2.94
   * - ff_passives_high
     - +2.50
     - +1.31
     - +0.12
     - +0.04
     - 120.0
     - 121.1
     - 0.16
     - 0.16

Every row of the filter bench is now met at every corner and crossing. The off
end switches leak more into the ladder, so the idle supply current of the
filter rose from 1.9 to 5.7 uA at ff_hot_low. No row binds it. The ladder is
cut off from vctrl while no preset is asserted, so the gain bench's fit of the
filter is unchanged (6.400 kOhm, 18.60 pF and 1.440 pF at tt). At tt the
bandwidth is 7.56 to 8.06 MHz, the phase margin 58.77 to 58.81 deg and the
cold start 8.31 to 8.63 us, all on the schematic's figures.

Seen in ``make crossings``. The figures before the change come from
``signoff sim signoff/chobrel.toml filter --corner tt,ss,ff --out
/work/runs/filter_signoff_before`` and ``signoff sim signoff/crossings.toml
filter --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --out
/work/runs/filter_cross_before``. The figures after it come from the same
commands with ``--out /work/runs/filter_signoff`` and ``--out
/work/runs/filter_cross``, and the gain figures from ``signoff sim
signoff/chobrel.toml gain --corner tt -j 1 --out /work/runs/filter_gain_tt``,
all on the schematic.
