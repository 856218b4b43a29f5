Trim logic flow
===============

trim_sar is taken from rtl/trim_sar.sv to a routed block by the stock OpenROAD-flow-scripts (ORFS) in
$FLOW_HOME with the ihp-sg13g2 platform. The script flow/run_flow.py runs ORFS out of its tree with the
design config flow/config.mk, times the routed block at the slow and at the fast corner, and prints the
three figures that the specification's rows on the trim logic judge, with the slack of the cmp_clk gate's
own check beside them. You run it as a bench with::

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

======================  ========================================  ===========================================
Ports and pins          Constraint                                Reason
======================  ========================================  ===========================================
clk                     1000 ns, uncertainty 0.2 / 0.05 ns        setup / hold
rst_n, start, fuse[*]   input delay 0 to 200 ns, rising edge      tester pins
cmp_low                 input delay 0 to 200 ns, falling          the comparator decides while CMP_CLK is high
code[*], busy, done     output delay 0 to 200 ns, rising          shifters and TRIM_MODE
cmp_clk                 output delay 0 to 200 ns, falling         the comparator clock leaves on the falling edge
fuse[*] to code[*]      false path                                the fuses are static once blown
cmp_clk gate enable     setup to the fall, hold to the rise of    the gate passes clk while clk is low
                        clk at the gate, margin 0
all inputs              driven by sg13g2_buf_4
all outputs             10 fF
every cell and net      derate 0.95 early, 1.05 late
======================  ========================================  ===========================================

Synthesis makes cmp_clk with one sg13g2_nor2b_1 (``_57_`` in this run), whose A input is clk and whose
inverted B_N input is the enable latch clock_enable, so cmp_clk is the enable while clk is low. The enable
must therefore settle before clk falls at the gate and must not move until clk has risen there, otherwise
cmp_clk glitches. The constraints find the gate from the latch's Q, through the delay cells that hold repair
puts in between, and stop the flow with an error when it is not an sg13g2_nor2b driven through B_N.

OpenSTA infers a clock gating check only on a gate whose clock goes on to a register, and cmp_clk leaves
through a port, so ``set_clock_gating_check`` on this gate gives no check. The check is stated instead as two
data checks from the gate's A pin to its B_N pin, a setup check against the falling edge and a hold check
against the rising edge. OpenSTA times a data check in zero cycles (the setup against the fall before the
launch), so ``set_multicycle_path -setup 1`` and ``-hold -1`` on the enable pin put both checks in the cycle
in which the latch opens. OpenSTA warns (STA-1551) that the enable pin is not a valid endpoint for these
multicycles, and applies them all the same, as the slacks below show. ORFS carries the data checks into
every stage's SDC, so its repair sees them too. Its hold repair put a delay cell (``hold86``) between the
latch and the gate. With these constraints, the block routed before the check was added had 0.085 ns of
hold slack at the gate at the fast corner, and the block routed with it has 0.315 ns.

Reading the slack
-----------------

After ORFS, flow/slack.tcl is run by openroad once for each corner, with that corner's Liberty alone. It
reads 6_final.odb, flow/constraint.sdc and the SPEF that ORFS extracted with OpenRCX from the platform's
rules, propagates the clock and lists every setup and hold end with its slack and the start of its path
(``setup_end``, ``hold_end``). The ends of the cmp_clk gate's data checks are listed apart
(``gating_setup_end``, ``gating_hold_end``) with the gate's clock pin. flow/run_flow.py stops with an error
when check_setup reports an open constraint, and when the report holds anything but exactly one gating
setup end and one gating hold end, so a gate that STA no longer times fails the bench instead of printing a
figure. The same SPEF serves both corners, because the platform has one set of extraction rules.

flow/run_flow.py prints five figures. ``setup_slack_ns`` and ``hold_slack_ns`` are the worst over both corners of
every end, register paths, the inferred gating check on the latch's own gate, output ports and the cmp_clk
gate alike, so the rows flow_setup_slack and flow_hold_slack judge the gate too. ``gating_setup_slack_ns``
and ``gating_hold_slack_ns`` are the cmp_clk gate's alone, and ``route_violations`` is the router's count.
Before each figure a progress line names the corner and the path, from its start to its end.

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

The figures below come from the routed and extracted RTL, from the run
``signoff sim signoff/ldo.toml flow --corner tt`` at commit c6a89b0. STA names a path through the
borrowing enable latch from the latch (the latch's D is reached from rst_n, and its borrow is counted in
the path).

=========================  ==========  ======  ============================================================
Figure                     Value (ns)  Corner  Path
=========================  ==========  ======  ============================================================
setup_slack_ns             98.353      slow    clock_enable$_DLATCH_P_/Q to cmp_clk
hold_slack_ns              0.133       fast    clk to cmp_clk
gating_setup_slack_ns      298.888     slow    clock_enable$_DLATCH_P_/Q to _57_/B_N, against _57_/A
gating_hold_slack_ns       0.315       fast    clock_enable$_DLATCH_P_/Q to _57_/B_N, against _57_/A
route_violations           0
=========================  ==========  ======  ============================================================

==========  ============  ===========  ===================  ==================
Corner      Setup (ns)    Hold (ns)    Gating setup (ns)    Gating hold (ns)
==========  ============  ===========  ===================  ==================
slow        98.353        0.386        298.888              0.797
fast        99.186        0.133        299.408              0.315
==========  ============  ===========  ===================  ==================

Before the false path, the worst hold was fuse[3] to code[3] at 0.097 ns, a path that has no register and
no meaning while the fuses stand still. The hold figure is now the forwarded clock itself, clk through the
gate to the cmp_clk port against that port's output delay on the falling edge. The setup figure lost 0.6 ns
against the constraints without the gating check, the delay of ``hold86`` on the way from the latch to
cmp_clk. A run took 63 s of wall time on two cores.

The routed block holds 95 cells on 1,393 um² (26 % of the core), besides 1,106 fill cells. The table is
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
delay cells (sg13g2_dlygate4sd3_1), on start, on rst_n and on the enable of the cmp_clk gate.

The same flow at tighter periods was run at commit c6a89b0 with ``python3 -m flow.run_flow --period 20`` and
``--period 10``, with the port budgets still at 20 % of the period.

==========  ==========  =========  ============  ===========  ================
Period      Setup (ns)  Hold (ns)  Gating setup  Gating hold  Route violations
==========  ==========  =========  ============  ===========  ================
20 ns       0.351       0.134      4.888         0.313        0
10 ns       -0.046      0.086      2.465         0.086        0
==========  ==========  =========  ============  ===========  ================

At both periods the worst setup path is the latch to cmp_clk, which has half a period between its two port
budgets, so it is the first to fail as the period shrinks. At 10 ns the repair upsized the gate to
sg13g2_nor2b_2, and the worst hold is the gate's own check at the fast corner.

Tool traps
----------

- OpenSTA infers no clock gating check on a gate whose gated clock reaches no register, and
  ``set_clock_gating_check`` does not add one. Data checks do, and they are zero-cycle checks.
- Hold repair can put delay cells between a latch and the gate it enables, so an SDC that finds the gate
  by its neighbours must follow buffers.

- ORFS's own finish report gives a worst setup slack of 0.00, because of the borrowing latch. Take the
  figure from this script instead.
- A report_checks call frees the path ends that find_timing_paths returned, and using one afterwards
  crashes openroad with signal 11. flow/slack.tcl takes the latch pins first.
- The platform's power grid (rings and TopMetal stripes at a 75.6 um pitch) does not fit a core of
  55 um (PDN-0185). The core is 75 um wide.
