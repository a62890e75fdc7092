Dead-zone run aborted at ff
===========================

At ff (-40 °C) the gain bench's pfd dead-zone run stopped with "timestep too small" at 7.288 ns, naming node ``ref``. The step fell to 4e-24 s in one point, 100 ps after the third reference edge, while the reference was not switching. Gear integration and KLU failed at the same time point.

The run goes through with a largest step of 2 ps or 1 ps, or at 3 ps with 1 aF from every node to ground (the ``cshunt`` option). The dead zones agree within 0.15 ps over those runs, so the measurement is not changed by the fix.

.. list-table::
   :header-rows: 1

   * - Run at ff
     - Narrow up (ps)
     - Narrow down (ps)
     - Wide up (ps)
     - Wide down (ps)
   * - 3 ps step, 1 aF shunt
     - 43.88
     - 46.30
     - 356.35
     - 358.25
   * - 2 ps step
     - 43.87
     - 46.26
     - 356.44
     - 358.31
   * - 1 ps step
     - 43.85
     - 46.26
     - 356.49
     - 358.37

Every bench deck now carries the 1 aF shunt, which the band sweeps needed for the same kind of abort, and the dead-zone run keeps its 3 ps step. The gain bench then ran through at ff.

Seen in scratch runs of ``chobrel.gain.zone_run`` at ff and in ``signoff sim signoff/chobrel.toml gain --corner ff``, on the schematic.
