Controller reset test and flow
==============================

The controller lanta_ctrl has two command benches of its own. ctrl_reset simulates it in Icarus
around reset and is part of signoff/lanta.toml. ctrl_flow takes it through the kit's stock
OpenROAD-flow-scripts flow for ihp-sg13g2 and times its own slow and fast corners. It is not in the
configuration now, because the controller with its power-up calibration does not route on the
present die and a flow of its size does not fit the CI budget (design notes, 'Size and run time
of the calibration benches'); ``make flow`` runs it. Neither bench has a process corner, so their
rows stand at typ only.

Reset test
----------

bench/ctrl_reset.py reads the port list of the module header in rtl/lanta_ctrl.sv and writes a
testbench from it, so new ports are covered without an edit. The header must stay an ANSI port
list with numeric ranges, and an unparsed declaration stops the test. Every input other than
CLK_REF and RST_N is held at 0, and CLK_REF runs at 100 MHz. RST_N starts unknown and falls 1 ns
into the run, as at power-up, so that the asynchronous clear sees an edge.

Each output bit is sampled at these points:

- 1 ns after RST_N falls, before the first clock edge
- at the falling edge of CLK_REF in each of the 4 cycles of reset
- at the falling edge of CLK_REF in each of the 8 cycles after RST_N is released

A bit that is x or z at any of them is counted once, and ``unknown_outputs`` is the count over
all outputs. The bench exits non-zero and prints no figure when iverilog or vvp fails, or when
the log lacks a port or its end line.

Flow
----

``flow/run.sh RUN_FOLDER`` runs the whole flow, from synthesis through the final report, with
flow/config.mk and flow/constraint.sdc. The run folder must lie outside the repository. bench/ctrl_flow.py
empties the flow's folders in it, runs the flow, and reads the routed result. ``make flow``
does the same in /tmp/lanta_ctrl_flow.

================================  ==============================================================
Setting                           Value
================================  ==============================================================
CLK_REF                           10 ns, clock uncertainty 0.2 ns for setup and 0.05 ns for hold
Port delays                       2.0 ns at most and 0 ns at least, on every input and output
Port drive and load               sg13g2_buf_4 on inputs, 10 fF on outputs
Derates                           0.95 early and 1.05 late, on cells and nets
Corners                           slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
Die                               490 um square, core margin 17.5 um
Synthesis                         ABC_AREA 1 (area-oriented ABC script)
Placement density                 0.60
Clock tree                        CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
Routing tracks                    0.48 um in x and 0.42 um in y on Metal1 to Metal5
Global routing layer adjustment   0.3
Hold margin                       0.05 ns
Fill cells                        sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Threads                           NUM_CORES=1
================================  ==============================================================

Port delays count from the mean clock arrival at the registers (``at_mean_arrival`` of
/opt/signoff/sdc.tcl). Before the clock tree exists they count from the ideal clock. The stock
flow repairs timing right after the tree with the SDC of the placement, so the flow sets
SKIP_CTS_REPAIR_TIMING, and flow/post_cts.tcl reads flow/constraint.sdc again with
``::clock_tree_built`` set before it repairs setup and hold. The platform's own routing tracks
miss the cells' pin grid, so flow/tracks.tcl replaces them. Liberty allows a fanout of 8,
which binds the clock tree's leaves as well, hence the cluster size.

After the final extraction, flow/corners.tcl writes the worst setup and hold slack of each
corner to reports/ihp-sg13g2/lanta_ctrl/base/6_corners.rpt. The bench prints the worse of the
two corners for each, and the detailed router's violation count from the route step's metrics
(``detailedroute__route__drc_errors`` in 5_2_route.json). A missing file, a missing corner or
figure, or a line it cannot read fails the bench.

Die size
~~~~~~~~

The die is a square of CTRL_SIDE um (flow/config.mk), and the core is the die less the
platform's 17.5 um margin on each side. With the power-up calibration the controller
synthesises to 103,600 um² of cells (855 flip-flops) in synth_stat.txt with ABC_AREA set, and
to 120,500 um² with the flow's default speed script. CTRL_SIDE is chosen so that the cell area
stays near half of the core::

    CTRL_SIDE = sqrt(2 * cell area) + 35

Results
-------

================  =============  =============  ==========
Figure            slow           fast           Printed
================  =============  =============  ==========
Setup slack       2.73 ns        4.59 ns        2.73 ns
Hold slack        0.184 ns       0.043 ns       0.043 ns
Route violations                                0
================  =============  =============  ==========

These figures and times are from the controller before the power-up calibration (239
flip-flops) at CTRL_SIDE = 270, and they do not yet cover the present controller. One run of the
present controller at CTRL_SIDE = 490 placed it at 51% utilisation, and its first global route
had no overflow. The incremental global route after timing repair then stopped with GRT-0116
(congestion), so the run gave no slack or violation figure. It had taken 4.7 CPU-minutes by then,
of which global routing took 2.9, before any detailed routing.

The reset test prints ``unknown_outputs = 0`` in about a second. Four flow runs took 4.3 to
4.9 minutes of wall time and 4.4 to 5.0 CPU-minutes on one thread, the longer ones on a loaded
machine, and gave the same figures. Detailed routing takes about 2.9 minutes of it.

Limits of the flow
------------------

RING_DIV and CAL_DIV clock the calibration's ring counter through a mux, and no clock is
defined on them, so the counter's own paths are not timed. They will need their own clocks, at
the divided ring frequency of at most 170 MHz at fast (LANTA architecture, Budgets). The count
is read in the CLK_REF domain only after the ring has stopped, which the constraints must then
declare as a false path.

The stock flow places its fill cells after detailed routing, and neither the flow's KLayout DRC
nor its LVS (which fails as installed) is run, so the violation count covers the router's own
checks only.
