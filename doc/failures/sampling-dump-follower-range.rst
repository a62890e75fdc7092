Dump node off vctrl at the ends of the control range
====================================================

With the gate shut, the pump's current runs into the dump node, which a
follower holds at vctrl. At 2/7 of vdd the dump node sat 28.6 mV above vctrl
at tt, 39.7 mV at ss and 34.8 mV at ff, against 7 to 8 mV at vdd/2. Each gate
opening then moved the output node's charge into vctrl. At zero input one
gated cycle put 0.043 fC into vctrl at tt, 0.048 fC at ss and 0.037 fC at ff,
close to the 0.05 fC of the pump_zero_charge row.

The follower's load was a fixed 10 uA copy of the pump's reference, half of the
nominal tail. As vctrl falls, the tail leaves saturation and carries less than
20 uA, so the fixed load pushes the follower out of balance and the dump node
rises until the diode side takes the excess.

The input side of the follower now drives a pfet diode, and the dump node's
load mirrors it, so both sides carry the same current whatever the tail gives.
A 4-fin lvt diode at 40 nm was tried first. It left the input device in triode
at the top of the range, and the dump node fell 8 to 36 mV below vctrl at 5/7
of vdd, up to 0.057 fC a cycle at ss. The diode and load are now 8-fin slvt
pfets at 40 nm.

.. list-table:: Zero-input charge into vctrl in one gated cycle, fC (schematic)
   :header-rows: 1

   * - vctrl
     - tt
     - ss
     - ff
   * - 2/7 of vdd
     - 0.0111
     - 0.0161
     - 0.0107
   * - 1/2 of vdd
     - -0.0020
     - -0.0008
     - -0.0044
   * - 5/7 of vdd
     - -0.0171
     - -0.0199
     - -0.0220

The dump node now stays within 11.3 mV of vctrl over the range at every corner.
The remaining charge at 5/7 of vdd comes mostly from the pump's static offset
during the 0.95 ns gate.

Seen in scratch runs of the pump static bench with the gate switched, and in
``signoff sim signoff/chobrel.toml pump_dc`` at tt, ss and ff.
