.. ==============================================================================
.. flow.rst : pll_ctrl place and route
.. ==============================================================================

Logic place and route
=====================

1 Design
--------

pll_ctrl is placed and routed by the stock OpenROAD-flow-scripts on the ihp-sg13g2
platform. ``flow/run_flow.sh`` runs the flow's own Makefile with ``flow/config.mk``
in a fresh work folder, so the flow's logs, reports and results never land in the
repository. Synthesis reads the five RTL files with read_slang, which is built into
yosys, and flattens the design. The SDC is ``flow/pll_ctrl.sdc``. Two Tcl files in
``flow/`` replace the platform's routing tracks and global routing set-up.

The settings that differ from the platform's defaults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog
   * - ABC_AREA, ABC_CLOCK_PERIOD_IN_PS
     - 1, 20000
     - Every path has nanoseconds of slack at 50 MHz. The period is given because
       the SDC sets it through a Tcl variable, which the platform's scan cannot read
   * - CORNERS
     - slow fast
     - Repair sees both Liberty corners, because the stock flow repairs one
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
     - Repair aims past zero, so the bench's own timing keeps a margin
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     -
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1, 1
     - A free site each side of a cell spreads the Metal2 pin access, which held most
       of the router's first-pass violations
   * - MAKE_TRACKS
     - 0.48 x 0.42 um
     - Tracks on Metal1 to Metal5 on the cells' grid (0.48 um site, 3.78 um row). The
       platform's pitches miss it
   * - FASTROUTE_TCL
     - 0.3
     - Layer adjustment on Metal2 to Metal5, so the global route leaves room for the
       detailed router
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The Liberty fanout limit of 8 binds clock nets too
   * - FILL_CELLS
     - fill_1, fill_2
     - Fill follows detailed routing, where decap cells are not clean
   * - OR_SEED, NUM_CORES
     - 1, 2
     - Fixed router seed and two threads

2 Constraints
-------------

clk_ref is the 50 MHz reference. fb is a second clock, because it clocks the band
search's edge counter. Band 0 at vmid runs at 1404 MHz at ff (Ring oscillator,
section 3), which gives fb 176 MHz at N = 8 while the search counts, so fb is
constrained at 5 ns. The constraints are listed below. Input and output delays are
relative to clk_ref.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Object
     - Constraint
     - Reason
   * - clk_ref, fb
     - 20 ns, 5 ns
     - Reference, and fb during the band search
   * - Every clock
     - Uncertainty 0.2 ns setup, 0.05 ns hold
     -
   * - Every path
     - Derate 0.95 early, 1.05 late
     -
   * - Inputs, outputs
     - sg13g2_buf_4 drive, 20 fF load
     - The load covers the route to an analog block and its input gates
   * - n_target, n_req, cfg_we, cfg_addr, cfg_data, rst_n
     - Input 4.0 ns max, 0.2 ns min
     - Tile logic on clk_ref
   * - up_late
     - Input 3.0 ns max, 1.0 ns min
     - Launched by the PFD's sampler on ref delayed by td (1.03 to 2.05 ns over the
       corners, Phase-frequency detector, section 3) plus its clock-to-Q
   * - dn_late, gate_closed
     - Max delay 2.0 ns, no hold check
     - Asynchronous to clk_ref (fb and the ring clock), into a two-flop synchroniser
   * - Every output
     - Output 4.0 ns max, 0 ns min
     - Levels at the analog blocks. p and s must settle before the ratio_load toggle
       that follows one cycle later
   * - clk_ref to fb
     - Max delay 5 ns, no hold check
     - window and tag enter the fb domain through two flops each
   * - fb to clk_ref
     - Max delay 20 ns, no hold check
     - The count word is frozen one fb edge before the done toggle and read only after
       the toggle has passed two clk_ref flops
   * - rst_n to the fb domain
     - False path
     - div_rst holds the divider, and so fb, still while rst_n rises

Every max delay ignores clock latency. rst_n has no synchroniser in the RTL, so its
release must come from tile logic on clk_ref, and its recovery and removal checks are
timed against clk_ref with the input delay above.

3 Timing and figures
--------------------

``bench/flow.py`` runs the flow script and then times the routed netlist
(6_final.v) with its parasitics (6_final.spef, extracted by OpenRCX from the
platform's rules) in OpenSTA. One Liberty corner is loaded at a time
(slow_1p08V_125C, then fast_1p32V_m40C), with propagated clocks and the 5 % derate
set by the bench itself. The run fails when OpenSTA prints any message or check_setup
reports a missing constraint. The slack of a corner is the worst over the five worst
paths of every path group. Route violations are the entries of the detailed router's
report, which must agree with the last count in its log. The placed area is the
standard cell area of the final design without filler cells.

The figures below were made by ``signoff sim signoff/pll.toml flow`` in a clean clone
with an empty HOME (``make flow`` runs the bench alone). Two runs gave the same layout
and slacks.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - Figure
     - Unit
     - Value
     - Worst path
   * - route_violations
     -
     - 0
     -
   * - setup_slack_slow_ns
     - ns
     - 1.714
     - dn_late to its first synchroniser flop (2 ns bound)
   * - hold_slack_slow_ns
     - ns
     - 0.170
     - cfg_data to the leg table
   * - setup_slack_fast_ns
     - ns
     - 1.885
     - dn_late to its first synchroniser flop (2 ns bound)
   * - hold_slack_fast_ns
     - ns
     - 0.113
     - Into the ratio_load flop
   * - placed_area_um2
     - um2
     - 32387
     -
   * - cpu_min
     - min
     - 5.11
     - Flow and both timing runs, two threads

The worst setup slack inside each clock is larger. At the slow corner it is 11.63 ns
on clk_ref and 2.48 ns on fb. The run took 3.2 minutes of wall time. The other run,
made beside other jobs, took 5.69 CPU-minutes, which is close to the 6 minutes that
the bench is given. The die is 312 um square.

The placed area exceeds the logic's share of the area budget (0.02 mm2). The flow's
synthesis gives 30,709 um2, of which 9,161 um2 are the 187 flip-flops. A synthesis
that keeps the hierarchy (yosys with the typical Liberty, outside the flow) puts 36 %
of the cell area in the leg table and 53 % in the sequencer of pll_ctrl with its
search and count products.
