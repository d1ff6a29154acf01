Hardening the SAR
=================

The trim search ``iref_sar`` is hardened on sky130hd by the stock
OpenROAD-flow-scripts (ORFS), used where they are installed ($FLOW_HOME). The
project adds only its design configuration, its constraints and one hook, all
in ``flow/``. After the flow, the routed block is extracted and timed again,
one corner at a time, and the script prints the figures that sign-off judges.

You run it with::

    make flow

which writes everything under ``build/flow``. The same script is the bench
``flow`` of ``signoff/iref.toml``, and there it works in the bench's own run
folder::

    signoff sim signoff/iref.toml flow --out build/flow_sim

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/run.sh``
     - runs ORFS to ``finish``, times both corners and prints the figures
   * - ``flow/config.mk``
     - the ORFS design configuration
   * - ``flow/constraint.sdc``
     - clock, port budgets, derates and the comparator exception
   * - ``flow/post_cts.tcl``
     - timing repair after the clock tree, with the SDC read again
   * - ``flow/timing.tcl``
     - extraction, timing and antenna check of one corner

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - The stock flow repairs only one corner otherwise.
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
     - the kit's slow corner
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - the kit's fast corner, where hold binds
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - Repair aims 0.1 ns past zero, so that small differences between the
       flow's estimate and the extracted timing do not turn into misses.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - The port budgets count from the registers' mean clock arrival, which
       exists only once the tree is built. The hook sets ``::clock_tree_built``,
       reads the SDC again, repairs and legalises.
   * - ``DIE_AREA``, ``CORE_AREA``
     - 60 x 60 um, core 48.8 x 49.0 um
     - The block has 24 flip-flops and about 1400 um2 of cells.
   * - ``NUM_CORES``
     - 2
     - CI can run on a 2-core machine.

The synthesised netlist contains no ``conb_1`` tie cell, so the placement
padding that the kit needs beside that cell is not set. If the RTL ever ties
an output to a constant, that padding must be added before each legalisation.

Constraints
-----------

The clock is 1 MHz. Every delay is given against the registers' mean clock
arrival (``at_mean_arrival`` of the sign-off SDC helpers), and a 5% derate is
applied to every cell and net, early 0.95 and late 1.05.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - ``clk``
     - 1000 ns period, propagated after the tree
     - calibration clock
   * - ``rst_n``
     - input delay 0 to 200 ns
     - comes from the power-on circuit, checked for recovery and removal
   * - ``cmp``
     - input delay 0, ``set_max_delay 5`` with ``-ignore_clock_latency``,
       no hold check
     - asynchronous comparator output into the two-flop synchroniser
   * - ``code[5:0]``, ``ramp_rst``, ``cal_en``, ``done``
     - output delay 0 to 200 ns, 20 fF load
     - drive switches in the trim mirror and the ramp, which settle over
       microseconds

Every input is driven by ``sky130_fd_sc_hd__buf_2``. The design limits are a
1.5 ns transition and a fanout of 16.

Because CMP can change at any point of the clock period, a setup and hold
check against the clock would be meaningless. Its hold check is therefore
removed, and its path to the first synchroniser stage is bounded to 5 ns so
that the wire stays short and the synchroniser keeps its full period to
resolve.

Timing after the flow
---------------------

``flow/run.sh`` reads ``6_final.odb`` in two separate OpenROAD sessions, one
for each corner. Each session extracts the routed nets with OpenRCX and the
kit's own rules (maximum RC with the slow Liberty, minimum RC with the fast
one), reads the SPEF back, and reads the SDC with the tree built. It prints
the following, and exits with an error if any step fails or any figure is
missing:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``setup_slack_ns``
     - worst setup or recovery slack over both corners
   * - ``hold_slack_ns``
     - worst hold or removal slack over both corners
   * - ``violations``
     - violations from the detailed router's report (``5_route_drc.rpt``),
       plus antenna violations from ``check_antennas``, plus max slew,
       capacitance and fanout violations at both corners

Each count that goes into ``violations`` is also printed on its own line,
with the tool that reported it. The reports stay in ``sta/slow`` and
``sta/fast`` of the run folder, and ORFS's own work folders in ``orfs``.

Results
-------

The figures below come from ``signoff sim signoff/iref.toml flow --out
build/flow_sim`` on a clean checkout. The whole bench took about 3 minutes on
this machine with two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 3.786 ns
     - 4.583 ns
   * - Hold slack
     - 0.689 ns
     - 0.212 ns
   * - Max slew, capacitance, fanout violations
     - 0
     - 0

The worst setup path at both corners is the 5 ns bound from CMP to the first
synchroniser stage. The register-to-register paths and the reset's recovery
check have several hundred nanoseconds of slack. The worst hold path is
between the two synchroniser stages at the fast corner, where the flow placed
one hold buffer.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - Routing violations (detailed router)
     - 0
   * - Antenna violations
     - 0
   * - Cells, without taps and fill
     - 117 (24 flip-flops, 14 port and repair buffers, 4 clock buffers)
   * - Tap cells
     - 30
   * - Cell area, taps included
     - 1365 um2
   * - Die
     - 60 x 60 um (3600 um2), 57% of the core used

ORFS's own final timing agreed with the extracted figures within 11 ps
(3.797 ns setup, 0.210 ns hold).
