.. ---------------------------------------------------------------------------
.. flow.rst  logic flow of gp_logic, settings and results
.. ---------------------------------------------------------------------------

Logic flow
==========

``gp_logic`` is synthesised, placed and routed by the stock OpenROAD flow
scripts (ORFS) for ihp-sg13g2, driven by ``flow/run.sh``. The sign-off bench
``flow`` runs the script (``make flow`` runs the bench at tt). The flow works
in ``build/flow`` and sends every tool's output to log files there. The
script then prints the figures listed in the table below. A missing report or
an unreadable figure stops the script with a non-zero exit.

=========================  ===================================================
Figure                     Source
=========================  ===================================================
``violations``             detailed-route DRC count from the route step's metrics
``worst_slack_ns``         worst setup or hold slack at the slow and fast corners
``logic_power_slow_uw``    power of the routed logic at the slow corner
``logic_power_fast_uw``    power of the routed logic at the fast corner
``logic_power_uw``         the worse of the two
``channel_power_mw``       the channel's power deck at code 63, at the bench's corner
``ip_power_mw``            ``channel_power_mw`` plus ``logic_power_uw``
=========================  ===================================================

The slack is read by ``flow/slack.tcl`` in a separate OpenSTA session per
corner, on the final database, the final SDC and the extracted parasitics.

The power is read by ``flow/power.tcl`` on the same views, with the switching
of every net annotated from a record of a gate-level run. Icarus runs the
routed netlist (``6_final.v``) with the kit's cell models in
``flow/activity_tb.sv``, at the product's counts and the 10 MHz clock, from
reset through the first two estimates at codes 8 and 6 and the comparison
between them, with an ADC model that answers each conversion four cycles
later. This part of a search holds its test frames and arithmetic, which
the settled logic no longer runs, at the reset code. Section 3 gives the
power at the code with the shortest frames. The script fails
when less than 99% of the pins are annotated from the record, so that a
wrong scope cannot fall back to OpenSTA's default activity.

The channel's power comes from the power deck of the sign-off bench
``power`` (``benches/power.sp``), which the flow bench runs again on the
netlist and corner that the sign-off command gives it. The bench therefore
lists the channel's cells and runs at tt, the corner of its rows, so that the
power of the whole IP is the figure of one bench. The logic's worse flow
corner is added to it.

1 Settings
----------

The settings that the project sets in ``flow/config.mk``,
``flow/constraint.sdc`` and the two Tcl files that ``config.mk`` names are listed in the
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
``CTS_BUF_LIST``             ``sg13g2_buf_2 sg13g2_buf_4``                 small buffers in the tree of the ungated clock
``MAKE_TRACKS``              0.48 um in x, 0.42 um in y, Metal1 to Metal5  tracks on the cells' grid
``FASTROUTE_TCL``            adjustment 0.3, Metal2 0.7, Metal3 0.5        trunks move off the pin-access layers
``FILL_CELLS``               ``sg13g2_fill_1 sg13g2_fill_2``               no decap cells in the fill
``NUM_CORES``                2                                             CI share of the machine
``TMPDIR``                   ``/tmp/gpf.XXXXXX``                           Yosys's ABC hangs on a long path
===========================  ============================================  =================================================

2 Results
---------

The figures below come from ``signoff sim signoff/gourdpulse.toml flow
--corner tt`` on the routed layout of the logic with its extracted
parasitics, and the channel's schematic with the extracted DAC array. The
run took 4 min 25 s of wall time, with other runs on the machine. It
printed ``violations = 0`` and ``worst_slack_ns = 0.163``, the hold slack
of ``clk`` at the fast corner. The table below gives the figures of each corner.

==============================  ======  ======  ==========
Figure                          Slow    Fast    Limit
==============================  ======  ======  ==========
Detailed-route DRC errors       0               at most 0
Setup slack, ``clk`` (ns)       74.649  77.918  at least 0
Setup slack, asynchronous (ns)  78.158  79.310  at least 0
Hold slack, ``clk`` (ns)        0.417   0.163   at least 0
Hold slack, asynchronous (ns)   19.626  19.816  at least 0
Logic power (uW)                16.99   24.26   at most 50
==============================  ======  ======  ==========

The channel drew 0.6253 mW at code 63 at tt in the same run, so the IP
draws 0.6496 mW (at most 0.8 mW). The routed block's final netlist holds
2,713 standard-cell instances with 218 flip-flops and one clock gate, and
the flow reports 32,068 um2 of design area on a 273.5 um square die (57%
utilisation).

The power of the logic before the clock gate, from the same activity run on
the routed block of the previous revision, and the power with OpenSTA's
default activity, are compared in the table below. Almost all of it was the
clock: the internal power of the flip-flops at every edge and the clock
tree, while the data nets drew about 3 uW. With the gate, 12 flip-flops of
the timer see every edge, and the other 205 a few edges a frame. The tree of
the ungated clock then drew 7.3 uW at fast in six buffers of the flow's
default sizes (``sg13g2_buf_8`` and ``sg13g2_buf_16``) for 13 sinks, which
the smaller buffers of ``CTS_BUF_LIST`` replace.

=========================================  ========  ========
Logic power                                Slow      Fast
=========================================  ========  ========
Single clock, default activity (flow)      470 uW    720 uW
Single clock, activity of the run          201.8 uW  309.0 uW
Gated clock, activity of the run           22.05 uW  32.01 uW
Gated clock, small clock buffers           16.99 uW  24.26 uW
=========================================  ========  ========

On the revision before the search's second halving, the 23.87 uW drawn
at the fast corner were 13.22 uW in the flip-flops (9.56 uW of it in the
12 of the timer), 7.94 uW in the clock tree and the gate, and 2.71 uW in
the other cells, with 0.92 uW of leakage. The flow's own final report,
with default activity on the data nets, gives 33.7 uW at slow and 49.7 uW
at fast in the run above, because that activity does not pass through the
clock gate.

3 Limitations
-------------

The activity run starts at the reset code 8, and the searches of the search
bench settle at codes 2 to 18. A search at code 63 runs about 4.4 times as
many frames a second. A scratch run of the same flow with ``START_CODE`` set
to 63 (through the flow's ``VERILOG_TOP_PARAMS``), with the same activity
testbench through the first two estimates at codes 63 and 48, gave
27.37 uW at slow and 40.09 uW at fast. That run is not part of the bench.

LVS of the logic is not run, because the flow's ``make lvs`` fails as
installed and the specification holds no LVS row for the logic. The slack is
judged with the flow's own Liberty corners (1.08 V at 125 C and 1.32 V at
-40 C), which enclose the channel's range of 1.08 to 1.32 V and -20 to 85 C.
