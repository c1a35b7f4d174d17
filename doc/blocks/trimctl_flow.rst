Trim register flow
==================

Design
------

gcr_trimctl holds the trim code in the chip's logic domain and hands it to the macro
as TRIM[3:0] (rtl/gcr_trimctl.sv). It has ten flip-flops, four for the held code, two
that synchronize PD and four for TRIM, and runs on VDDD at 1.2 V with the kit's
standard cells. It is delivered beside the macro as its own hardened block of 100 by
100 um. Its core starts 20 um in from each edge, because the platform's power ring
on TopMetal1 and TopMetal2 needs about 17 um outside the core.

.. image:: ../img/gcr_trimctl_routed.png
   :width: 400

The picture shows the routed block from ``make flow`` at commit 7f1e347, drawn by
layout/trimctl_png.py from the flow's GDS.

Running the flow
----------------

``make flow`` runs ``python3 -m gavcurveref.trim_flow``. It runs the stock OpenROAD
flow in $FLOW_HOME with the platform ihp-sg13g2 from synthesis through routing to the
final report and GDS, in a fresh build/flow. It then times the routed block with
OpenSTA at the slow and the fast corner and prints five figures on stdout. Under
signoff the bench trim_flow runs the same script, which then works in its run folder.
The flow takes about 40 s on the two cores that it is given.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - flow/gcr_trimctl/config.mk
     - the flow's settings for the block
   * - flow/gcr_trimctl/constraint.sdc
     - clock, port delays, drive and load
   * - flow/gcr_trimctl/make_tracks.tcl and fastroute.tcl
     - routing tracks and global routing layers
   * - flow/gcr_trimctl/slack.tcl
     - the OpenSTA run at one corner
   * - gavcurveref/trim_flow.py
     - runs the flow and OpenSTA and reads their logs and reports

The script prints a figure only when every one of them can be judged. A failed step,
a missing log or report, a number it cannot read, a violation count that differs
between the router's report and its log, or a time-out makes it print the reason on
stderr and exit non-zero. ``python3 -m gavcurveref.trim_flow --reports-only`` reads
the logs and reports already in the work folder without running anything.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - CLK
     - 20 ns period, 0.2 ns uncertainty for setup and 0.05 ns for hold
   * - TRIM_LOAD, TRIM_IN[3:0]
     - input delay of 8 ns at most and 0 ns at least, driven by sg13g2_buf_2
   * - RST_N
     - as TRIM_LOAD, so that its release meets recovery and removal
   * - PD
     - false path into the first synchronizer stage
   * - TRIM[3:0]
     - output delay of 8 ns at most and 0 ns at least, 20 fF load

The neighbouring logic takes 40% of the period on either side. Jitter shortens a
setup check's cycle but moves both edges of a hold check alike, so hold keeps only
0.05 ns for the skew to the neighbouring block's clock.

The flow repairs both corners (CORNERS = slow fast) with a hold margin of 0.1 ns,
which covers the derate of the timing below. Clock tree leaves take at most eight
sinks, because the Liberty files allow a fanout of eight. Metal1 to Metal5 carry
tracks on the cells' grid of 0.48 by 0.42 um, and fill uses fill cells alone,
without decaps.

Timing
------

OpenSTA reads the routed netlist with one corner's Liberty at a time, the
constraints above, the built clock tree and the parasitics that the flow extracts
from the routed block. Every delay is derated by 0.95 early and 1.05 late, and the
recovery and removal checks of the reset are on. The script refuses the figures if
OpenSTA warns, if a slew or capacitance limit is broken, or if check_setup finds
anything other than PD and the first synchronizer stage untimed.

The figures below come from ``signoff sim signoff/gavcurveref.toml trim_flow --out
build/flow_check`` at commit 7f1e347. The bench has no corner of its own, and signoff
labels it typical.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst path
   * - trim_flow_routing
     - at most 0
     - 0
     -
   * - trim_flow_setup_slow
     - at least 0 ns
     - 10.31 ns
     - TRIM_IN[1] to held[1]
   * - trim_flow_setup_fast
     - at least 0 ns
     - 11.18 ns
     - TRIM_IN[3] to held[3]
   * - trim_flow_hold_slow
     - at least 0 ns
     - 0.43 ns
     - held[3] to TRIM[3]
   * - trim_flow_hold_fast
     - at least 0 ns
     - 0.15 ns
     - held[3] to TRIM[3]

The routed block has 10 flip-flops, 8 multiplexers, 3 inverters, 3 clock buffers
and 22 buffers of the flow. Ten of those are hold delay cells. Nine sit on the paths
from the inputs, whose delay may be as short as 0 ns, and one sits between the two
synchronizer stages, which hang on different leaves of the clock tree.

Special cases
-------------

gcr_trimctl has no reset synchronizer. The chip must therefore release RST_N from a
register on CLK, as the constraints assume, or add a synchronizer ahead of the block.

PD reaches TRIM through two synchronizer stages, so TRIM still follows the held code
at the first two CLK edges after PD falls. A code loaded at the first of those edges
reaches TRIM up to 40 ns after PD falls at 50 MHz, and later at a slower clock, while
the macro already wakes. Load a new code only while PD is high, and keep PD high for
at least two more CLK cycles, so that TRIM takes the code before the macro wakes.
