Controller place and route
==========================

The controller (``rtl/ldo_ctrl.sv`` with ``rtl/ldo_ctrl_clock_gate.sv``) is placed and routed by the
kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``, platform ihp-sg13g2). The flow synthesises the RTL
itself, so the clock gate is the ``sg13g2_lgcp_1`` instance of the ``SYNTHESIS`` branch. Its final
netlist is converted to kit cells in ``build/ctrl/ldo_ctrl_routed.spice``, and the iq bench simulates
that netlist, so the quiescent current includes the clock tree and the buffers that the flow adds.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - ORFS design configuration
   * - ``flow/ldo_ctrl.sdc``
     - timing constraints, read by the flow and by the timing runs below
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``
     - routing tracks and global routing layer adjustment
   * - ``flow/flow.py``
     - runs the flow, times the result at each corner and prints the figures
   * - ``mk/flow.mk``
     - ``make flow``, which runs ``flow/flow.py`` and converts the netlist

Running
-------

``make flow`` runs ``flow/flow.py`` in ``build/flow`` and then converts
``build/flow/results/ihp-sg13g2/ldo_ctrl/base/6_final.v`` with ``ermquietrail/cellnet.py``. The
converted subcircuit takes its port order from ``spice/ldo_ctrl_cosim.spice``, which the regulator
instantiates. ``make build`` builds it as well. The sign-off bench ``flow`` runs the same script in
the folder that signoff gives in ``$SIGNOFF_DIR``. Every run starts from empty ORFS folders and uses
two cores.

After the flow, the script opens ``6_final.odb`` once for each corner with only that corner's
Liberty, reads the SPEF that the flow extracted, the SDC below and propagated clocks, and reports the
worst slack. The route violations are the detailed router's final count
(``detailedroute__route__drc_errors`` in ``logs/.../5_2_route.json``). The script exits non-zero,
and prints no figure for what it could not read, when the flow fails or a log or report is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``setup_slack_slow_ns``
     - worst setup, recovery or gating slack, ``sg13g2_stdcell_slow_1p08V_125C``
     - at least 0
   * - ``setup_slack_fast_ns``
     - the same, ``sg13g2_stdcell_fast_1p32V_m40C``
     - at least 0
   * - ``hold_slack_slow_ns``
     - worst hold, removal or gating slack, slow Liberty
     - at least 0
   * - ``hold_slack_fast_ns``
     - the same, fast Liberty
     - at least 0
   * - ``route_violations``
     - DRC violations left by the detailed router
     - 0

The slow and fast Liberty corners (1.08 V at 125 C, 1.32 V at -40 C) enclose the supply and
temperature range of the regulator.

Constraints
-----------

Every register takes the rising edge of the inverted clock, which OpenSTA traces through the clock
inverter as ``clk'``, and the gated registers take it through ``sg13g2_lgcp_1``. The SDC has no
false path, multicycle path or disabled arc, so the falling-edge registers, the clock gate's enable
check and the reset synchroniser's recovery and removal checks are all timed as built.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clock ``clk`` on CLK
     - 10 ns
     - 100 MHz
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
     - jitter of the clock buffer and source
   * - timing derate
     - 0.95 early, 1.05 late
     - on-chip variation, cells and nets
   * - input delay, FLAG_LO_IN and FLAG_HI_IN
     - 0.1 to 2.0 ns after the rising edge
     - the comparators decide within 1 ns of the rising edge (``doc/crossings.rst``), and the
       registers take the flags at the falling edge 5 ns later
   * - input delay, RST_N, OVERRIDE and CODE_IN
     - 0 to 2.0 ns after the rising edge
     - static pins, held to the flags' budget
   * - output delay, every output
     - 0 to 2.0 ns before the rising edge
     - the enables must settle before the comparators next decide
   * - input driver
     - ``sg13g2_buf_4``
     -
   * - output load
     - 10 fF
     - an array driver input or a pin

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``DIE_AREA``, ``CORE_AREA``
     - 119.52 by 120.96 um, core 84.00 by 83.16 um
     - room for the ring of the stock grid, with the core's corner on the track grid and on a row
       boundary (the floorplan otherwise moves it)
   * - ``CORNERS``
     - slow fast
     - timing repair at both corners, not only the typical one
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - margin for the timing runs, which see the final extraction
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 applies to clock nets too
   * - ``CTS_BUF_LIST``, ``CTS_ARGS``
     - ``sg13g2_buf_1``, ``sg13g2_buf_2``, ``-no_insertion_delay``, ``-dont_use_dummy_load``
     - the free-running tree toggles at 100 MHz in the idle regulator and adds to Iq
       (``doc/notes/flow-clock-tree-iq.md``)
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - with the platform's tracks and its adjustment of 0.05, detailed routing took 263 s against
       68 s
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decaps, so the cells that the Iq netlist leaves out hold no devices
   * - ``OR_SEED``
     - 1
     - fixed detailed-routing seed, two runs give the same netlist and layout

With ``-no_insertion_delay`` the two trees are not balanced, and the gated registers are clocked
about 0.5 ns after the free-running ones at the slow corner. The flow's hold repair places two delay
cells in the reset synchroniser, one between its stages and one on its output, which feeds the gated
registers' removal checks.

Results
-------

The run is ``make flow`` on the RTL of commit 08ac1c4 (two cores). The five figures are the same in
the sign-off bench (``signoff sim signoff/hybrid_ldo.toml flow --corner tt``) on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``setup_slack_slow_ns``
     - 0.153
   * - ``setup_slack_fast_ns``
     - 1.696
   * - ``hold_slack_slow_ns``
     - 0.405
   * - ``hold_slack_fast_ns``
     - 0.135
   * - ``route_violations``
     - 0
   * - cells, without fill
     - 460
   * - cell area
     - 4975 um2, 71% of the core
   * - die area
     - 14457 um2
   * - wall time, ``make flow``
     - 142 s, of which detailed routing takes 79 s

The worst setup path at the slow corner runs from a code register through the thermometer decoder
to ``EN[46]``. The 460 cells hold 22 flip-flops, the clock gate and 3 hold delay cells, two on the
reset synchroniser's output and one between its stages, with the clock tree, the port buffers and
the logic with its repair buffers.

The iq bench at tt (``signoff sim signoff/hybrid_ldo.toml iq --corner tt``, extracted core, other
analog blocks schematic) gives 229.7 uA with this netlist (limit 250 uA), the same as with the
previous routed netlist of 417 cells and 18 flip-flops in the sign-off run of commit 0acbae6. The
four added flip-flops (the climbing bit and the pace counter) are gated, so they do not toggle in
the idle regulator. The run took about 8 minutes.
