Helper pump enable kicked the ring through the bias
====================================================

In the loop bench at tt the timing error fell about 6 ps between the second
and fourth reference cycles, when ``en_fll`` rises. The ``fll_kick`` bench was
written to trace it. It places two copies of bias, oscillator, loop filter and
fll_pump, with vctrl held mid-range on the filter and up and dn idle, and
raises ``en`` of one copy at 8 ns. The difference of the two rings' edges is
the kick alone.

The ring ran early by 3 to 4 ps after the enable, while the charge into vctrl
was negligible:

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift after one cycle
     - Shift after two cycles
     - Charge into vctrl
     - Peak of bias_n
   * - tt
     - -3.71 ps
     - -4.13 ps
     - 0.0001 fC
     - 1.03 mV
   * - ss
     - -2.32 ps
     - -2.86 ps
     - 0.015 fC
     - 0.80 mV
   * - ff
     - -4.11 ps
     - -4.31 ps
     - 0.0001 fC
     - 1.28 mV

The charge at ss is the 2.8 nA that the disabled pump leaked into vctrl and
stops leaking once enabled, not a kick.

Cause
-----

With ``en`` low, both switches and both dumps were off. The source mirror then
pulled ``source_p`` to vdd and the sink mirror pulled ``source_n`` to vss. At
the enable the dumps opened and both nodes moved to their parked level near
0.36 V. The rise of ``source_n`` coupled through the sink mirror's drain into
``bias_n``. The fall of ``source_p`` pulled ``bias_p`` down by 21 mV, which
the beta multiplier turned into a further rise of ``bias_n``. ``bias_n``
rose by about 1 mV for about a nanosecond, the ring's fixed share of current
from ``bias_n`` rose with it, and the ring gained 3 to 4 ps. The gm_pump's
tail also follows ``bias_n``, which can add to the kick in the loop.

Scratch runs at tt of bias, ring_control, loop_filter and fll_pump alone
put the two paths at about half each. The integral of the ``bias_n``
disturbance was 0.93 mV ns, and 0.46 or 0.47 mV ns with the pump's
``bias_p`` or ``bias_n`` pin fed from a slow copy of the bias.

Fix
---

The dumps now follow their switches alone, and ``en`` acts only on the two
steering gates. While ``en`` is low both switches are off and both dumps are
on, which is the idle state, so no node of the current path moves at the
enable. The ``en_n`` inverter and the dumps' ``en`` devices are gone.

The pump now draws its source and sink currents into the dumps whenever the
bias runs, also with ``en`` low. A scratch operating point at tt gives
39.4 uA of supply current with ``en`` low, as when idle (0.028 mW). This costs power only
during the search and gain steps, because the helper stays enabled from
pull-in on. The disabled pump's leakage into vctrl falls from 2.8 nA to
18 pA at ss.

After the fix the kick is at the simulator's floor:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest shift
     - Charge into vctrl
     - Peak of bias_n against the twin
   * - tt
     - 0.0000005 ps
     - 0.000003 fC
     - 0.10 uV
   * - ss
     - 0.0000008 ps
     - 0.000004 fC
     - 0.09 uV
   * - ff
     - 0.0000002 ps
     - 0.000003 fC
     - 0.13 uV

The rows of the fll_pump bench moved by under 1 %. The up and down currents
are unchanged, the idle leakage reads 8.64, 17.75 and 14.10 pA (tt, ss, ff)
against 8.69, 17.74 and 14.10 pA, and the idle power at tt stays 0.0276 mW.

The limits of both ``fll_kick`` rows come from the loop's budget of 1 ps for
a kick. Until the loop answers, a charge Q into vctrl moves the ring's edge by
Kvco/f Q (R (C1/(C1+C2))^2 (1 - exp(-T/tau)) + T/(C1+C2)) over T = two
reference cycles, where tau = R C1 C2/(C1+C2). With the filter at its corner
spreads, Kvco at 2.2 GHz/V and f at 3.6 GHz this is 2.0 to 2.3 ps per fC, so
the charge row allows 0.45 fC.

Seen in ``signoff sim signoff/chobrel.toml fll_kick --corner tt`` (and ss, ff)
on the schematic. The figures before the fix come from the bench's first form,
which read each ring edge to 10 fs, and the figures after it from the
trig-targ form that it has now. The same form reads -3.71 and -4.13 ps on the
old schematic at tt in a scratch run. The fll_pump figures come from
``signoff sim signoff/chobrel.toml fll_pump`` at each corner.
