.. ---------------------------------------------------------------------------
.. flow.rst  logic flow of gp_logic, settings and results
.. ---------------------------------------------------------------------------

Logic flow
==========

``gp_logic`` is synthesised, placed and routed by the stock OpenROAD flow
scripts (ORFS) for ihp-sg13g2, driven by ``flow/run.sh`` (``make flow``). The
sign-off bench ``flow`` runs the same script. The flow works in
``build/flow`` and sends every tool's output to log files there. The script
then prints two figures: the detailed-route DRC count from the route step's
metrics (``violations``), and the worst setup or hold slack at the slow and
fast corners (``worst_slack_ns``). The slack is read by ``flow/slack.tcl`` in
a separate OpenSTA session per corner, on the final database, the final SDC
and the extracted parasitics. A missing report or an unreadable figure stops
the script with a non-zero exit.

1 Settings
----------

The settings that the project sets in ``flow/config.mk``,
``flow/constraint.sdc`` and the two Tcl files beside them are listed in the
table below. Everything else is the platform's default.

===========================  ============================================  =================================================
Setting                      Value                                         Reason
===========================  ============================================  =================================================
Clock                        ``clk``, 100 ns (10 MHz)                      bench clock of the channel
I/O delay                    20 ns on every input and output               a fifth of the period for the ADC and the channel
Derate                       ``-early 0.95``, ``-late 1.05``               5% on every delay, carried into the final SDC
``CORNERS``                  ``slow fast``                                 the flow repairs both Liberty corners
``SLOW_LIB_FILES``           ``sg13g2_stdcell_slow_1p08V_125C.lib``        slow corner
``FAST_LIB_FILES``           ``sg13g2_stdcell_fast_1p32V_m40C.lib``        fast corner
``HOLD_SLACK_MARGIN``        0.1 ns                                        hold margin of the repair
``SYNTH_HDL_FRONTEND``       slang                                         SystemVerilog reader
``ABC_AREA``                 1                                             fewer cells, shorter routing
``SKIP_INCREMENTAL_REPAIR``  1                                             setup has no work at 100 ns
``CORE_UTILIZATION``         55%                                           die follows the synthesised area
``PLACE_DENSITY``            0.65
``CTS_CLUSTER_SIZE``         8                                             Liberty fanout limit of 8
``CTS_BUF_DISTANCE``         100 um
``MAKE_TRACKS``              0.48 um in x, 0.42 um in y, Metal1 to Metal5  tracks on the cells' grid
``FASTROUTE_TCL``            adjustment 0.3, Metal2 0.7, Metal3 0.5        trunks move off the pin-access layers
``FILL_CELLS``               ``sg13g2_fill_1 sg13g2_fill_2``               no decap cells in the fill
``NUM_CORES``                2                                             CI share of the machine
``TMPDIR``                   ``/tmp/gpf.XXXXXX``                           Yosys's ABC hangs on a long path
===========================  ============================================  =================================================

2 Results
---------

The figures below come from ``signoff sim signoff/gourdpulse.toml flow`` on
the routed layout of the logic with its extracted parasitics. The run took
3 min 15 s of wall time on two cores, of which detailed routing took 115 s.
It printed ``violations = 0`` and ``worst_slack_ns = 0.172``, the hold slack
of ``clk`` at the fast corner. The table below gives the figures of each
corner.

==============================  ======  ======  ==========
Figure                          Slow    Fast    Limit
==============================  ======  ======  ==========
Detailed-route DRC errors       0               at most 0
Setup slack, ``clk`` (ns)       74.411  77.811  at least 0
Setup slack, asynchronous (ns)  78.096  79.273  at least 0
Hold slack, ``clk`` (ns)        0.419   0.172   at least 0
Hold slack, asynchronous (ns)   20.176  20.042  at least 0
==============================  ======  ======  ==========

The routed block holds 2,681 standard cells with 217 flip-flops, 33,781 um2
of cells on a 274.5 um square die (60% utilisation). The flow's final report
gives a logic power of 0.47 mW at the slow corner and 0.72 mW at the fast
corner. It is computed with OpenSTA's default switching activity on every
data net, not with the activity of the search, so its combinational part is
only an estimate. The flip-flops and the clock tree, whose power follows the
10 MHz clock rather than the data, draw 0.24 mW of it at the slow corner.

3 Limitations
-------------

LVS of the logic is not run, because the flow's ``make lvs`` fails as
installed and the specification holds no LVS row for the logic. The slack is
judged with the flow's own Liberty corners (1.08 V at 125 C and 1.32 V at
-40 C), which enclose the channel's range of 1.08 to 1.32 V and -20 to 85 C.
