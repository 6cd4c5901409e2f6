Kurvane decimator layout flow
=============================

1. Design
---------

The decimator kv_sinc3 (rtl/kv_sinc3.sv), with its sinc3 path and its cascade path of a sinc4 and
a droop filter, is placed and routed on sky130hd by the stock OpenROAD-flow-scripts (ORFS) flow, with
no macros and no edits to the flow itself.
scripts/dec_flow.sh runs the flow with its work, logs and results in one run folder (build/flow from
``make flow``, the bench's own folder under signoff). It then times the routed block once for each
Liberty corner, in a separate OpenROAD run that loads that corner's Liberty alone, the flow's
extracted parasitics and the committed constraints with a 5% derate, early and late. The script prints
the route violations and the worst of setup and hold slack at each corner. It exits non-zero when a
step fails or a figure cannot be read.

The route violations are the detailed router's DRC markers kept in the routed database, plus the nets
that OpenROAD's antenna check flags on it.

2. Flow settings
----------------

The flow reads its settings from flow/config.mk. The values that differ from the platform's defaults
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Value
     - Purpose
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog front end of Yosys
   * - ABC_AREA
     - 1
     - area mapping, since the clock is slow
   * - CORNERS
     - slow fast
     - repair at both Liberty corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60
     - slow corner
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - fast corner
   * - CORE_UTILIZATION
     - 40
     - core size from the cell area
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair margin
   * - SKIP_CTS_REPAIR_TIMING
     - 1
     - repair moves to POST_CTS_TCL
   * - POST_CTS_TCL
     - flow/post_cts.tcl
     - rereads the SDC once the tree is built, then repairs

The kit has no Liberty at 1.7 V or 1.9 V. The slow corner is therefore taken at 1.60 V and 100 C, and
the fast corner at 1.95 V and -40 C, both beyond the product's supply and temperature range.

Note that the flow drops SDC_FILE before the clock tree step, so the constraints are passed to
post_cts.tcl again as DECIMATOR_SDC. Reading them after the tree is built makes the port delays count
from the registers' mean clock arrival instead of the clock port.

3. Constraints
--------------

flow/constraint.sdc holds the constraints below. The same file is read by the flow and by the timing
step of scripts/dec_flow.sh.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Constraint
     - Value
   * - Clock clk
     - 976.5625 ns (1.024 MHz)
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
   * - Input delay, din, din2, ord3 and rst
     - 0 to 195.3 ns (20% of the period) after the registers' mean clock arrival
   * - Output delay, word and valid
     - 0 to 195.3 ns, from the same reference
   * - Drivers
     - sky130_fd_sc_hd__buf_2 on every input, clk included
   * - Output load
     - 10 fF

The port budgets are assumptions of this flow. The blocks that drive din, din2, ord3 and rst, and the one that
takes word and valid, must hold them.

4. Results
----------

The figures below come from the routed layout of the RTL at commit 69c63ee, with the flow's own
OpenRCX parasitics, from ``signoff sim signoff/kurvane.toml dec_flow --corner tt`` (flow on two
threads). The flow took 286 s, and the whole bench 294 s and 477 CPU-seconds. The figures without the
droop filter, from the same command on the RTL before it (commit 0451173, flow 239 s, bench 245 s and
391 CPU-seconds), are given beside them.

.. list-table::
   :header-rows: 1
   :widths: 36 18 18 28

   * - Figure
     - Value
     - Without the filter
     - Limit of the specification
   * - Route violations (DRC and antenna)
     - 0
     - 0
     - 0
   * - Worst slack at the slow corner
     - 0.468 ns (hold)
     - 0.471 ns (hold)
     - at least 0 ns
   * - Worst slack at the fast corner
     - 0.135 ns (hold)
     - 0.130 ns (hold)
     - at least 0 ns
   * - Worst setup slack, slow corner
     - 763.6 ns
     - 761.6 ns
     - none
   * - Cells, without fill, tap and decap cells
     - 3678
     - 2913
     - none
   * - Cell area
     - 31659 um2
     - 24629 um2
     - none
   * - Die
     - 276.1 um x 276.1 um
     - 244.1 um x 244.1 um
     - none

Synthesis gives 3652 cells, of which 403 are flip-flops (402 sky130_fd_sc_hd__dfxtp_1 and one
sky130_fd_sc_hd__edfxtp_1). The droop filter's four 23-bit registers and its 27-bit adders make the
cell area 29% larger, and the die grows with it at the same 40% utilization. No flow setting was
changed. The worst hold path at the slow corner runs from the din port to the register of q1[n-1],
and at the fast corner from the ord3 port to the mode register, since the inputs' earliest arrival
is set at the registers' mean clock arrival. The worst hold path between registers has 0.80 ns of
slack at the slow corner and 0.26 ns at the fast corner. The worst setup path at the product's clock
starts at din2 and takes 214 ns of its 977 ns, most of it the 195.3 ns input budget. The longest
path between registers, from the mode register through the four combs and the droop filter to the
word, takes 32.9 ns at the slow corner (28.1 ns without the filter).

doc/kv_sinc3_routed.png shows li1 and the five metal layers of the routed block. It is drawn by
scripts/render_layout.py from the flow's GDS through ``make flow_png``.

5. Highest clock
----------------

``make flow_fmax`` times the routed block of section 4 again at shorter periods, with the same
constraints and derate and the port budgets still at 20% of the period. The block is not placed or
routed again. A bisection between 1 ns and the product's period (``python3 scripts/dec_fmax.py`` on
the run folder of section 4) gave the result below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Without the filter
   * - Shortest period met at both corners
     - 31.72 ns
     - 27.14 ns
   * - Highest clock
     - 31.5 MHz
     - 36.8 MHz
   * - Limiting check
     - setup between registers at the slow corner, from the mode register through the four combs
       and the droop filter to the word
     - the same path without the filter

At 31.69 ns the slow corner's setup slack is -0.018 ns. Hold slack does not change with the period and
stays at 0.135 ns at the fast corner. The highest clock is 31 times the product's 1.024 MHz.

6. What was not run
-------------------

The flow's own DRC and LVS targets (``make drc``, ``make lvs``) were not run, and signoff does not judge
this layout's DRC or LVS, since the decimator has no configuration of kind block. Power and IR drop were
not analysed. The timing corners are the two Liberty corners above, and no typical corner is reported.
