Logic flow
==========

``chobrel_ctrl`` is placed and routed on ASAP7 by the stock OpenROAD-flow-scripts flow of the ASAP7 platform, with the Makefile from ``$FLOW_HOME`` and the design's own ``flow/config.mk``. The flow bench (``chobrel/flow.py``) runs that flow from synthesis to the final report, then times the routed block itself. The project's configuration is of kind models, so signoff does not time the logic, and the bench's figures are the sign-off figures of the logic.

.. image:: plots/logic_layout.png
   :width: 50%

Running the flow
----------------

To run the bench as sign-off does, use::

    make flow

which calls ``signoff sim signoff/chobrel.toml flow`` and works in ``build/signoff/chobrel.sim.flow/spec/flow/tt``. You can also run ``python -m chobrel.flow``, which works in ``$SIGNOFF_DIR`` or else in ``build/flow``. The bench empties the flow's ``results``, ``logs``, ``reports`` and ``objects`` folders there first, so that make never keeps a stale stage. ``flow/run.sh FOLDER [TARGET]`` runs the flow alone in a folder of your choice, and takes the usual ORFS targets and variable overrides. The flow never writes into ``$FLOW_HOME``.

``openroad``, ``yosys`` (with ``read_slang`` built in) and ``$FLOW_HOME`` must be present. A missing tool, a flow that stops, a missing result or a report that cannot be read makes the bench exit 1 with the reason, and the rows then fail.

To draw the routed block from the last run's ``6_final.gds``, use::

    make logic-layout-png

which runs ``tools/logic_layout_png.py`` under ``$PYTHON_EXE`` (for its klayout module) and writes ``doc/plots/logic_layout.png`` with M1 to M7 and the cell boundaries.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value and reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``, with ``rtl/chobrel_pkg.sv`` first
   * - ``CORNER``
     - ``WC``, so that synthesis maps against the slow Liberty
   * - ``CORNERS``
     - ``slow fast``, with ``SLOW_LIB_FILES`` from the platform's WC NLDM list and ``FAST_LIB_FILES`` from its BC NLDM list, so that repair sees both
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45 % and 0.60 (75 % also routed cleanly, see below)
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 50 ps and 30 ps
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1 and ``flow/post_cts.tcl``, which reads the SDC again once the tree is built, then repairs and legalises
   * - ``GLOBAL_ROUTE_ARGS``
     - the stock arguments and ``-allow_congestion``
   * - ``DETAILED_ROUTE_END_ITERATION``
     - 10
   * - ``NUM_CORES``
     - 1, because signoff runs benches side by side

The SDC (``flow/chobrel_ctrl.sdc``) is in ps and fF. It sources the port-budget helper of signoff (``/opt/signoff/sdc.tcl``), so that after the tree is built the port delays count from the mean clock arrival at the registers. It sets 20 ps of setup and 10 ps of hold uncertainty and derates cells and nets by 5 % both ways, so the flow repairs against the same derate as the sign-off timing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Clock
     - Period
     - Domain
   * - ``pclk``
     - 10 ns
     - APB registers (the testbench's 100 MHz)
   * - ``ref_clk``
     - 3.333 ns
     - sequencer, search, trim and lock at 300 MHz
   * - ``div_clk``
     - 1.428 ns
     - Gray counter and reference watchdog, up to 700 MHz during the search
   * - ``count_clk``
     - 0.45 ns
     - gated counter, the ring divided by 4

The APB inputs, ``presetn`` and the ``pclk`` outputs have 3 ns of outside delay (0 for hold). The code, enable and preset outputs and the asynchronous ``fired`` input have 1 ns against ``ref_clk``. Each crossing has a maximum delay with clock latency ignored and no hold check. The bound is the ``div_clk`` period for the Gray count and the watchdog, the ``count_clk`` period for the counting window, and the ``ref_clk`` period for the handshakes and for the gated count, which is read two ``ref_clk`` cycles after it has stopped. The reset synchronisers of ``ref_clk``, ``div_clk`` and ``count_clk`` take ``presetn`` asynchronously, so those paths are false.

Figures
-------

The bench prints these figures as ``name = number`` lines.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst over the slow (WC NLDM) and fast (BC NLDM) Liberty, each timed alone in its own OpenROAD session on ``6_final.odb`` with the flow's RCX parasitics (``6_final.spef``), the SDC read after the tree and a 5 % derate on cells and nets, early and late
   * - ``route_violations``
     - the violations in the detailed router's final report (``5_route_drc.rpt``), which must agree with the router's last count in its log
   * - ``cells``, ``area_um2``
     - standard cells of the final design and their area, fill cells left out (tap and tie cells included)
   * - ``cpu_minutes``
     - CPU time of the whole flow and of both timing sessions

The rows are ``logic_setup_slack`` (at least 0), ``logic_hold_slack`` (at least 0) and ``logic_routing`` (at most 0).

.. list-table::
   :header-rows: 1

   * - Run (layout)
     - Setup slack
     - Hold slack
     - Violations
     - Cells
     - Area
     - CPU
   * - ``signoff sim signoff/chobrel.toml flow`` on the working tree of d15b2af with this flow (layout)
     - 0.0601 ns (slow)
     - 0.0284 ns (fast)
     - 0
     - 4387
     - 536.63 um2
     - 15.6 min

The same run gave 0.254 ns of setup slack at the fast corner and 0.072 ns of hold slack at the slow one.

The detailed router takes most of the time (10.8 of the 15.6 CPU minutes in the run above). Its first two passes over the whole block take about 3 CPU minutes each, and pin access takes about a minute in global routing and again in detailed routing. Routing only up to M5 saved about 4 % a pass, and a lower placement density did not shorten the passes.

Leaving out LVS
---------------

The flow's ``make lvs`` fails as installed, so the bench does not run it, and the routed logic has no LVS. The router's checker and the sign-off timing are the only checks of the layout.

Floorplan fault
---------------

The fault ``floorplan_utilisation`` (``tests/faults/floorplan_utilisation.patch``) sets the core utilisation to 82 % with a placement density of 0.97, nearly twice the flow's own, and is aimed at ``logic_routing``. It is not caught. The detailed router clears what the dense floorplan leaves in five passes (1217, 118, 122, 3 and 0 violations), and only the setup slack fails (-0.061 ns at the slow corner). At 83 % and 0.98 the router also cleared its violations (1299, 147, 133, 12, 1, 1 and 0). At 84 % and 0.98 the flow stops in the legalisation after clock tree synthesis, at 85 % and 0.99 after it, and at 90 % and 0.95 in global placement, and a flow that stops is no catch. A run of the fault takes about 23 CPU minutes. The fault stays in the configuration as a miss, and the pending list holds it.
