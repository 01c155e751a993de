Control logic flow
==================

``pll_ctrl`` goes through the stock OpenROAD-flow-scripts at ``$FLOW_HOME`` on the platform
sky130hd. ``flow/run.sh`` calls the flow's own Makefile with ``flow/config.mk`` and writes every
output under ``build/flow``. Nothing of the flow or the kit is copied into the repository. The
bench ``flow`` (``python -m kazan.flow``) runs the script when an output is missing or when the RTL
or a flow file differs from the copy that the last run started from, by a SHA-256 digest that the
run writes to ``build/flow/sources.sha256``. It prints the figures from the flow's own reports.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - synthesis
     - Yosys reads the four SystemVerilog files with ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``),
       with Yosys's own Brent-Kung carries in place of the kit's full adders and of the Kogge-Stone
       map (``SYNTH_OPERATIONS_ARGS = -booth``, which finds no multiplier), and without the ABC pass
       of Yosys's ``synth`` before the mapping to the kit's cells (``SYNTH_ARGS = -noabc``)
   * - corners
     - ``CORNERS = slow fast``, slow from ``sky130_fd_sc_hd__ss_100C_1v60``, fast from
       ``sky130_fd_sc_hd__ff_n40C_1v95`` in the kit's ``libs.ref``. Both lie beyond the analog
       corners' 1.71 V and 1.89 V on the pessimistic side
   * - derate
     - 0.95 early and 1.05 late, on cell and net delays, in the SDC
   * - repair margins
     - 0.05 ns for setup and 0.10 ns for hold, every violating endpoint repaired
   * - floorplan
     - 50% core utilisation, placement density 0.65, since 30% left most of the core empty and
       lengthened the routing
   * - tie cells
     - ``conb_1`` keeps one free site on each side at every legalisation (``flow/padding.tcl``)
   * - corner report
     - after the final report, ``flow/corner_slack.tcl`` writes the worst slack of each path group
       at each corner to ``6_finish_corners.rpt``

The flow's ``make lvs`` is not used.

Clocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - clock
     - period
     - source
   * - ``ref_clk``
     - 12.5 ns
     - the 80 MHz reference
   * - ``div_clk``
     - 10.5 ns
     - the top band at ff_cold divided by 30, about 95 MHz

Uncertainty is 0.10 ns for setup and 0.05 ns for hold on both clocks.

Crossing
--------

The only paths between the clocks run from the Gray count of ``div_counter`` on ``div_clk`` to its
two first synchroniser stages on ``ref_clk``, ``fall_first`` on the falling edge and
``rise_first`` on the rising edge. Each of the 28 paths, 14 Gray bits to each stage, has a bound of 10 ns, less than one
``div_clk`` period, set with ``set_max_delay -ignore_clock_latency`` (OpenSTA's form of a
data-path-only delay), and no hold check. The bound keeps the skew between Gray bits below one
count, so that a sample reads at most one bit in transition.

The clocks are asynchronous, but the SDC declares no clock groups. In OpenSTA a
``set_clock_groups -asynchronous`` or a false path between the clocks removes the bound as well.
An OpenSTA session on the block after clock tree synthesis, with the groups added, found no path to
the first stages. Synthesis
merges the top Gray bit with the top bit of the binary count, so the bound starts from the clock
``div_clk`` and ends on the first stages' D pins, and names no module pin.

``reset_n`` is released asynchronously and synchronised in each domain. It has a bound of 5 ns to
every register and no hold check.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - ports
     - delay against ``ref_clk``
     - reason
   * - ``reg_address``, ``reg_write``, ``reg_write_data``
     - 5.0 ns max, 0.5 ns min
     - the host's register in the same cycle
   * - ``reg_read_data``
     - 4.0 ns max, 0 min
     - decoded from ``reg_address`` in the cycle, so the host's period is split in three
   * - outputs to the analog blocks
     - 6.25 ns max, 0 min
     - levels that change at most once in many reference cycles, with half a period for the
       wire and level shifting beyond the edge

Inputs are driven by a ``buf_2``. ``reg_read_data`` drives 10 fF, and the analog outputs 20 fF
for the wire across the block's edge.

Results
-------

From the routed layout with the flow's OpenRCX parasitics of commit ee3b6e4, read by the ``flow``
bench in a working run outside CI. The earlier column is the run of commit 3add503 before the
arithmetic was split (design note "Setup slack at the slow corner").

.. list-table::
   :header-rows: 1
   :widths: 36 18 18 28

   * - figure
     - ee3b6e4
     - 3add503
     - row
   * - router violations
     - 0
     - 0
     - met
   * - worst setup slack, slow
     - 0.24 ns
     - -8.94 ns
     - met
   * - worst hold slack, slow
     - 0.23 ns
     - 0.32 ns
     - met
   * - worst setup slack, fast
     - 2.35 ns
     - 2.15 ns
     - met
   * - worst hold slack, fast
     - 0.08 ns
     - 0.11 ns
     - met
   * - worst Gray bit slack against its bound, slow
     - 8.67 ns
     - 8.68 ns
     - no row, from an OpenSTA session on the same layout and parasitics
   * - cells, tap cells included
     - 13,640
     - 15,481
     -
   * - cells without tap cells
     - 9,935
     - 12,314
     -
   * - timing repair buffers
     - 560
     - 3,781
     -
   * - cell area
     - 93,963 um²
     - 106,612 um²
     -
   * - core area
     - 276,496 um²
     - 238,746 um²
     -
   * - utilisation
     - 34.0%
     - 44.7%
     -
   * - wall time, ``NUM_CORES = 2``
     - 1,356 s
     - 2,046 s
     -
   * - CPU time
     - 2,291 s
     - 3,830 s
     -

The logic of commit 5c092e7, with the confirm step on the planner's eligibility test, the
single-slip rule and the enable without start (Control logic), went through the same flow once in a
working run of the ``flow`` bench outside CI.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - 5c092e7
     - row
   * - router violations
     - 0
     - met
   * - worst setup slack, slow
     - 0.21 ns
     - met
   * - worst hold slack, slow
     - 0.28 ns
     - met
   * - worst setup slack, fast
     - 2.31 ns
     - met
   * - worst hold slack, fast
     - 0.10 ns
     - met
   * - cells, tap cells included
     - 12,575
     -
   * - cell area
     - 87,582 um²
     -
   * - core area
     - 256,460 um²
     -
   * - utilisation
     - 34.2%
     -

The logic with the planner's registers narrowed (Control logic) went through the flow in the
two-core CI run of commit a95d6ab, with the core sized for 50% utilisation and a placement density
of 0.65 (``CORE_UTILIZATION`` and ``PLACE_DENSITY`` in ``flow/config.mk``). The ``flow`` bench read
0 router violations, setup slack 0.3388 ns slow and 2.3611 ns fast, hold slack 0.2421 ns slow and
0.1091 ns fast, 10,224 cells without tap cells, 983 flip-flops, 77,300 um² of cells in a core of
138,173 um² (55.9%). The flow's steps took 1,748 s of CPU, 1,217 s of it detailed routing, against
2,047 s for commit 964cab1 run by the same bench outside CI (12,651 cells, 1,118 flip-flops,
88,156 um² of cells, 257,159 um² of core).

The worst setup path at the slow corner runs from ``reg_address`` to ``reg_read_data``, whose 5.0 ns
input and 4.0 ns output delays leave 3.5 ns of the period. The worst path between registers ends on
the confirm window's predicted count with 0.82 ns (OpenSTA session on the same layout and parasitics,
outside CI).

The core is sized for 30% of the synthesised area, which is larger than in commit 3add503 (83,400
against about 71,600 um²), mostly from the registers of the split arithmetic (1,169 flip-flops in the
routed block against 714 in a plain Yosys ``synth`` of commit 3add503). The core therefore grew while the repair buffers fell. Detailed routing took 994 s of the
wall time and global routing with its timing repair 180 s. Both runs shared the machine with other
simulations, so their times are upper bounds.
