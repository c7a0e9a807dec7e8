Sequencer flow
==============

The sequencer (rtl/kiezo_sequencer.sv) is placed and routed on sg13g2_stdcell
by the stock OpenROAD flow of the OpenROAD-flow-scripts installation under
``$FLOW_HOME``, platform ihp-sg13g2. One script, flow/run.sh, runs the flow,
times the routed block at the kit's slow and fast corners, and writes the
transistor-level netlist of the routed cells that the supply testbench
simulates. The flow's own files are read-only: its work, logs, reports and
results are written under the work folder.

Running the flow
----------------

.. code-block:: sh

   make flow            # work in build/flow
   make rtl             # also writes build/flow/kiezo_sequencer_cells.spice

The ``flow`` bench of signoff/kiezo.toml runs the same script, which then works
in the bench's own run folder, so a sign-off run never rewrites the netlist
that the other benches read. The script uses two cores unless you set
``NUM_CORES``. It prints each stage as it starts, and the five figures below
as ``name = number`` lines at the end. It exits with an error when a flow stage
fails, when a report is missing or cannot be read, or when OpenROAD's
``check_setup`` reports anything at either corner (an unclocked register, an
unconstrained endpoint, a loop).

Settings
--------

The design's settings are in flow/config.mk. Everything else is the
platform's default.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - the flow repairs both corners, not only the typical one
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - the kit's sg13g2_stdcell_slow_1p08V_125C and
       sg13g2_stdcell_fast_1p32V_m40C Liberty
     - the kit's files are newer than the platform's copies
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair aims above zero
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - the Liberty fanout limit of 8 binds the clock tree as well
   * - ``CTS_BUF_DISTANCE``
     - 100 µm
     - the root of the tree needs it on this kit
   * - ``MAKE_TRACKS``
     - 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - shorter routing on the grid above
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are left out of the fill
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30%, 0.6
     -
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the source is SystemVerilog

The constraints are in flow/constraint.sdc.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock ``clk``
     - 500 ns (2 MHz), the product clock
   * - clock uncertainty
     - 0.25 ns for setup, 0.05 ns for hold
   * - input and output delay
     - 100 ns, a fifth of the period, on every pin but ``clk``
   * - input drive
     - sg13g2_buf_1
   * - output load
     - 10 fF
   * - derate
     - 0.95 early, 1.05 late

RST_N and REFRESH are asynchronous and pass two-stage synchronisers, so their
input delays only keep the first stages timed. The hold uncertainty is kept
small because the flow answers every hold check with delay cells (Design
failures, "Hold uncertainty filled the sequencer with delay cells").

Corner timing
-------------

The flow's own last timing report mixes both corners in one session. The
script therefore times each corner again in an OpenROAD session of its own
with only that corner's Liberty loaded. It reads the final database
(6_final.odb), the constraints above with propagated clocks, and the flow's
parasitics (6_final.spef, from OpenRCX), and writes the five worst paths of
each kind with the worst slack under timing/ in the work folder. The worst
slack includes the recovery and removal checks of the asynchronous resets.

The route figure is the detailed router's own count. The script reads it from
the router's violation report (5_route_drc.rpt) and refuses a report that
disagrees with the last count in the router's log.

Results
-------

The figures below come from the routed layout, with OpenRCX parasitics,
in ``signoff sim signoff/kiezo.toml flow --out build/flowrun/flow``, which is
not a sign-off run. The CI run of commit 99db5db (``signoff run
signoff/kiezo.toml``) gave the same five figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``route_violations``
     - 0
     - at most 0
   * - ``setup_slack_slow_ns``
     - 398.83 ns
     - at least 0
   * - ``setup_slack_fast_ns``
     - 399.36 ns
     - at least 0
   * - ``hold_slack_slow_ns``
     - 0.314 ns
     - at least 0
   * - ``hold_slack_fast_ns``
     - 0.103 ns
     - at least 0

The routed block holds 125 cells: 21 flip-flops, 5 clock buffers, 3 hold
delay cells and the rest logic, input and output buffers. They cover
1,998 µm², 34% of a 5,842 µm² core. The die is 112.7 µm square, because the
platform keeps 17.5 µm around the core for its power rings. The setup slack
is the 100 ns output budget less about 1 ns of logic. The flow ran for 62 s of
wall time on two cores, and the corner timing and netlist took about 2 s more.

The detailed router skips the LEF58 enclosure rules of the via layers (warning
DRT-0349), so a clean route does not prove those rules. The GDS has not been
run through the platform's KLayout DRC, and the flow's LVS is not run.

Transistor netlist
------------------

The script writes build/flow/kiezo_sequencer_cells.spice from the final
database with OpenROAD's ``write_cdl`` and the kit's CDL
(sg13g2_stdcell.cdl). It is generated at every build and is not committed.
The fill cells, which hold no devices, are left out. Bus bits such as
``refresh[0]`` become ``refresh_0``, since ngspice does not read brackets in a
net name, and the subcircuit is named ``kiezo_sequencer_cells`` with its ports
in the order that the top netlist expects:

.. list-table::
   :header-rows: 1

   * - Position
     - Port
   * - 1, 2
     - VDD, VSS
   * - 3, 4
     - clk, rst_n
   * - 5, 6
     - refresh_0, refresh_1
   * - 7 to 12
     - s1, s2, s3, blank, ready, comp_rst

The script stops if the routed ports differ from this list. Each cell is an
instance of the kit's cell, in the kit CDL's pin order, which is the same as
that of the kit's SPICE netlist that the benches simulate. The supply and
seqprobe testbenches include this netlist.

Every routed net carries its wire load, a capacitor to VSS of the net's total
capacitance in the flow's own SPEF (6_final.spef), ground and coupling
together. The routed sequencer has 126 such nets, from 0.1 fF to 12 fF and
0.33 pF in all. The script stops if a SPEF net is missing from the netlist, or
if a net that joins two pins or leaves through a port has no capacitance in
the SPEF.
