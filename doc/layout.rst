Core layout
===========

kiezo_core is drawn by one Magic Tcl script, layout/kiezo_core.tcl, from the
kit's device generators. It holds the input amplifier A1, the auxiliary
amplifier A2, the six S1 T-switches, the two 2 pF hold capacitors and A1's two
common-mode compensation capacitors. The estimated wire loads of the schematic
are not drawn, since the extracted wiring takes their place.

.. image:: kiezo_core_layout.png
   :width: 60%

The picture is written by ``make layout-png`` (layout/render_png.py) from the
GDS that ``make layout`` builds.

Floorplan
---------

The cell is 81.2 µm wide and 117.8 µm tall. Every device row is symmetric
about the input pair's axis, with the P side (FP, OUTP, HOLDP) on the left
and the N side on the right. From the top down you find:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Well
   * - A
     - the twenty current sources on VBP: tail, loads, CMFB sources, booster
       loads and A2's sources
     - VDDA
   * - B
     - CMFB sense pairs, PMOS cascodes M25 and M26, A2's pair
     - CS1, VDDA, SP, SN, VDDA, CS2
   * - C1, C2
     - the input pair M7 and M8 with their dummies
     - TAIL
   * - D
     - folding sinks M9 to M20, CMFB shares M21 and M22, boosters M42 and
       M43, the CMC diode M39
     - substrate
   * - E
     - NMOS cascodes M23 and M24, clamps M44 and M45
     - substrate
   * - TN, TP
     - the NMOS and PMOS halves of the S1 T-switches, with the compensation
       capacitors C6 and C7 at the outer ends
     - substrate, VDDA
   * - bottom
     - the hold capacitors, and A2's four rhigh resistors on the axis
       between them
     -

Each row has its gate tracks above the devices and its tap strip and
source/drain tracks below. Metal2 drops from every terminal to a Metal3
track, and Metal4 risers join the rows. VDDA and VSSA run as Metal4 rails at
both edges. The hold capacitors' bottom plates reach the VDDA rails through
Metal5 tabs above them, and their top plates leave in TopMetal1 and step down
to Metal4 through a Metal5 island. Every well is tied inside the cell, and
VSSA is the only substrate tie.

Matching
--------

The input pair is a two-dimensional common centroid. Each of its two rows
holds ten finger pairs in the order ABBAABBAAB above BAABBAABBA, where A is
M7 (gate on INP, drain on FN) and B is M8 (gate on INN, drain on FP), so the
centroids of M7 and M8 coincide in both directions. A dummy finger closes
each end of both rows, with its gate and outer column on TAIL.

The folding sinks alternate as ABBAABBAABBA along row D, with A on FP and B
on FN. The cascodes M23 and M24, and M25 and M26, are mirror images on
either side of the axis, as are A2's pair M5 and M6, each in its own well
next to the axis. The hold capacitors, the T-switches and the compensation
capacitors are mirrored about the same axis.

Two details keep the stored offset clean. A VCMO riser runs between each
output riser and its hold-node riser, so the output's swing couples little
onto the hold node. Both switch phases rise on both sides of the axis, so
that the two hold nodes see the same clock coupling. In the extracted layout
from ``make pex``, each hold node couples 0.33 fF to its output, 0.17 fF to
S1 and 0.10 fF to S1B, equal on both sides within 1%.

Ports
-----

All ports are labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDDA
     - Metal4
     - rails at both edges
   * - VSSA
     - Metal4
     - rails at both edges, outside VDDA
   * - INP, INN
     - Metal4
     - risers beside the input pair
   * - OUTP, OUTN
     - Metal4
     - risers from row B to the switches
   * - HOLDP, HOLDN
     - Metal4
     - risers from A2's gates to the hold capacitors
   * - S1, S1B
     - Metal4
     - risers at the switch rows
   * - VBP, VBPC, VBN
     - Metal3
     - left end of their gate tracks
   * - VBNC
     - Metal3
     - a stub above row A, because no device in A1 uses it
   * - VCMO
     - Metal4
     - risers beside the output risers

Building and checking
---------------------

You build the layout with::

    make layout

This runs Magic in batch in build/layout and writes build/layout/kiezo_core.gds.
Magic leaves nSD and EXTBlock out of the rhigh resistors, which both its own
GDS reader and the kit's deck need, so layout/rhigh_layers.py adds them to
the GDS. It also writes
build/schematic/kiezo_core.spice, the LVS schematic: netlist/kiezo_core.spice
and its leaf netlists from build/xschem, without the estimated wire loads.
Magic prints the number of its own DRC errors in the top cell, which should
be zero, but the kit's KLayout deck is the check that counts.

``make lvs`` runs the kit's DRC deck and the Magic and netgen LVS through
signoff. ``make pex`` writes the capacitance-only extracted netlist to
build/extracted/kiezo_core.spice, with the schematic's port order. The whole
configuration, with the gain row and the planted fault, runs with::

    signoff run signoff/kiezo_core.toml

Results
-------

All figures below come from ``signoff run signoff/kiezo_core.toml`` on the
extracted layout, which passed with DRC clean and LVS matching 71 devices and
15 ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Drawn area (bounding box)
     - 9569 µm²
   * - Wiring capacitance
     - 451.6 fF

The row core_a1_gain holds A1's differential DC gain through the extracted
core at least at 40 dB. Its bench, benches/core_gain.sp, opens S1, holds the
hold nodes at A1's outputs through inductors that are open in AC, and loads
the outputs with the comparator's 8.1 µm hold capacitors. A row on a drawn
block may only simulate drawn cells, so the bench biases the core with
sources set to kiezo_bias's operating point at tt (its schematic, 1.2 V,
27 °C), the PMOS gates referred to VDDA.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm 0 V
     - vcm 0.3 V
   * - tt
     - 74.01 dB
     - 74.02 dB
   * - slow
     - 78.47 dB
     - 78.55 dB
   * - fast
     - 62.56 dB
     - 62.97 dB

The same bench on the schematic core (``signoff sim signoff/kiezo_core.toml
core_gain --schematic``) gave 74.29 dB at tt, 79.26 dB at slow and 62.61 dB
at fast, all at vcm 0. Most of the lower extracted gain comes from the
0.33 fF between each output and its hold node, which closes a weak loop
through A2.

Problems met
------------

.. list-table::
   :header-rows: 1

   * - Problem
     - Cause
     - Fix
   * - Metal2 and Via1 spacing errors at the gates of the short switch
       devices
     - the generators' gate vias sit too close to the source and drain
       Metal2 when L is 0.13 µm or 0.3 µm
     - every device is drawn without gate vias, and the script lifts each
       gate pad in Metal1 to its own Via1 0.5 µm higher
   * - Metal1 and Metal2 below minimum area in Magic's check of single
       small device cells
     - the generated cells are checked alone
     - the straps bring every piece to legal area in the flat layout, which
       the kit's deck passes
   * - Metal2 below minimum area where Via1 and Via2 stack on a tap strip
     - the two via pads alone are too small
     - such points get a 0.5 µm square of Metal2
   * - Via4 refused under the hold capacitors
     - Via4 may not land under the MIM
     - the bottom plates reach the VDDA rails through Metal5 tabs above the
       capacitors
   * - LVS missing two cap_cmim on OUTP and OUTN
     - A1's compensation capacitors C6 and C7 had no layout
     - they are drawn at the outer ends of the switch rows, with their
       bottom plates on the VSSA rails
   * - the gain row failed with kiezo_bias in its bench
     - a row on a drawn block may only simulate drawn cells
     - the bench uses sources at kiezo_bias's tt operating point
   * - a script error in Magic still ends with exit status 0
     - Magic stops the script and quits normally
     - ``make layout`` checks for the GDS that the script writes last

Planted fault
-------------

tests/faults/pair_drains_crossed.patch straps the input pair's drain columns
to the wrong folded nodes, M7 onto FP and M8 onto FN. The [[fault]] entry in
signoff/kiezo_core.toml rebuilds the layout with it, and LVS reports FP and
FN wired differently from the schematic.
