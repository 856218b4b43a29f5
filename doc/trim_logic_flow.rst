Trim logic flow
===============

trim_sar is taken from rtl/trim_sar.sv to a routed block by the stock OpenROAD-flow-scripts (ORFS) in
$FLOW_HOME with the ihp-sg13g2 platform. The script flow/run_flow.py runs ORFS out of its tree with the
design config flow/config.mk, times the routed block at the slow and at the fast corner, and prints the
three figures that the specification's rows on the trim logic judge. You run it as a bench with::

    signoff sim signoff/ldo.toml flow --corner tt

or on its own with ``python3 -m flow.run_flow``. Every run empties build/flow/ first and writes all of
ORFS's work there (orfs.log, then results/, reports/ and logs/ under ihp-sg13g2/trim_sar/base). Nothing is
written inside $FLOW_HOME. The flow's ``make lvs`` is not called, because it fails as installed.

Flow settings
-------------

===========================  ==========================================  ==============================================
Variable                     Value                                       Why
===========================  ==========================================  ==============================================
SYNTH_HDL_FRONTEND           slang                                       read_slang is built into Yosys
CORNERS                      slow fast                                   repairs see both corners
SLOW_LIB_FILES               sg13g2_stdcell_slow_1p08V_125C.lib          DVDD 1.08 V
FAST_LIB_FILES               sg13g2_stdcell_fast_1p32V_m40C.lib          DVDD 1.32 V
HOLD_SLACK_MARGIN            0.1 ns                                      hold repair aims above zero
SETUP_SLACK_MARGIN           0.1 ns
DIE_AREA, CORE_AREA          110 x 110 um, core 75 x 75 um               smallest core that takes the platform's grid
PLACE_DENSITY                0.6
CTS_CLUSTER_SIZE             8                                           Liberty's fanout limit of 8 binds the tree
CTS_BUF_DISTANCE             100 um
MAKE_TRACKS                  flow/make_tracks.tcl                        0.48 um in x, 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL                flow/fastroute.tcl                          layer adjustment 0.3, Metal2 to Metal5
FILL_CELLS                   sg13g2_fill_1 sg13g2_fill_2                 no decap cells
NUM_CORES                    2
===========================  ==========================================  ==============================================

The platform's own tracks miss the cells' grid, so flow/make_tracks.tcl replaces them.

Constraints
-----------

flow/constraint.sdc constrains clk at 1 MHz (1000 ns), ten times the 100 kHz trim clock, as the
architecture asks. Every port has a budget of 20 % of the period.

======================  ====================================  ===========================================
Ports                   Constraint                            Reason
======================  ====================================  ===========================================
clk                     1000 ns, uncertainty 0.2 / 0.05 ns    setup / hold
rst_n, start, fuse[*]   input delay 0 to 200 ns, rising edge  tester pins
cmp_low                 input delay 0 to 200 ns, falling      the comparator decides while CMP_CLK is high
code[*], busy, done     output delay 0 to 200 ns, rising      shifters and TRIM_MODE
cmp_clk                 output delay 0 to 200 ns, falling     the comparator clock leaves on the falling edge
all inputs              driven by sg13g2_buf_4
all outputs             10 fF
every cell and net      derate 0.95 early, 1.05 late
======================  ====================================  ===========================================

Reading the slack
-----------------

After ORFS, flow/slack.tcl is run by openroad once for each corner, with that corner's Liberty alone. It
reads 6_final.odb, flow/constraint.sdc and the SPEF that ORFS extracted with OpenRCX from the platform's
rules, propagates the clock and lists every setup and hold end with its slack. The script stops with an
error when check_setup reports an open constraint. The worst setup and hold slack over both corners and all
path groups (data, asynchronous reset and clock gating) are printed. The same SPEF serves both corners,
because the platform has one set of extraction rules.

The latch of the cmp_clk gate is transparent while clk is high, and busy always reaches it while it is open,
so OpenSTA reports that latch's D with a slack of exactly zero and charges the borrowed time to the paths
after the latch. For a latch that borrows, the script counts the room left in its window instead (max time
borrow less actual time borrow). A negative latch slack is kept as it is.

The route violations are the last count of the detailed router in 5_2_route.log. That count must equal the
number of markers in 5_route_drc.rpt, otherwise the run stops with an error. A missing report, a line
that does not parse, a failed step or a time-out (900 s for ORFS, 300 s for each timing session) stops
the run with a message, and no figure is printed.

Results
-------

The figures below come from the routed and extracted layout, from the run
``signoff sim signoff/ldo.toml flow --corner tt``.

==========================  ==============  =================================================
Figure                      Value           Where
==========================  ==============  =================================================
setup_slack_ns              98.954          slow, rst_n through the gate latch to cmp_clk
hold_slack_ns               0.097           fast, fuse[0] to code[0] and fuse[3] to code[3]
route_violations            0
slow setup / hold           98.954 / 0.305
fast setup / hold           99.446 / 0.097
==========================  ==============  =================================================

Three such runs took 50 to 56 s of wall time and 61 to 67 s of CPU time (user and system) on two cores.

The routed block holds 95 cells on 1,393 um² (26 % of the core), besides 1,105 fill cells. The table is
ORFS's cell type report in 6_report.log of the same run.

====================  =====  ==========
Cells                 Count  Area (um²)
====================  =====  ==========
sequential            13     618.7
combinational         46     442.7
inverters             4      21.8
clock buffers         9      116.1
timing repair         23     194.1
====================  =====  ==========

The sequential cells are twelve sg13g2_dfrbpq_1 and the gate latch (sg13g2_dlhq_1). Besides the port
buffers (eight on inputs, eight on outputs), the repair added five buffers during placement and three hold
delay cells (sg13g2_dlygate4sd3_1).

The same flow at tighter periods was run with ``python3 -m flow.run_flow --period 20`` and
``--period 10``, with the port budgets still at 20 % of the period.

==========  =============  ============  ======================
Period      Setup (ns)     Hold (ns)     Route violations
==========  =============  ============  ======================
20 ns       0.944          0.098         0
10 ns       -0.046         0.097         0
==========  =============  ============  ======================

At 10 ns the worst path is rst_n through the gate latch to cmp_clk. It has half a period between its two
port budgets, so it is the first to fail as the period shrinks. Every other end at the slow corner kept at
least 1.97 ns in that run.

Tool traps
----------

- ORFS's own finish report gives a worst setup slack of 0.00, because of the borrowing latch. Take the
  figure from this script instead.
- A report_checks call frees the path ends that find_timing_paths returned, and using one afterwards
  crashes openroad with signal 11. flow/slack.tcl takes the latch pins first.
- The platform's power grid (rings and TopMetal stripes at a 75.6 um pitch) does not fit a core of
  55 um (PDN-0185). The core is 75 um wide.
