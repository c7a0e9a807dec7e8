Core layout
===========

kiezo_core is drawn by one Magic Tcl script, layout/kiezo_core.tcl, from the
kit's device generators. It holds the input amplifier A1, the auxiliary
amplifier A2, the six S1 T-switches, the output clamp, the two 2 pF hold
capacitors, A1's two common-mode compensation capacitors and its two booster
compensation capacitors. The estimated
wire loads of the schematic are not drawn, since the extracted wiring takes
their place.

.. image:: kiezo_core_layout.png
   :width: 60%

The picture is written by ``make layout-png`` (layout/render_png.py) from the
GDS that ``make layout`` builds, here from the same layout script as the
``signoff run signoff/kiezo_core.toml`` run under Results.

Floorplan
---------

The GDS that ``make layout`` writes is 81.2 µm wide and 132.75 µm tall. The
hold capacitors set the width. Every device row is placed symmetrically about
the input pair's axis. Where a row holds a mirrored pair, the P side (FP,
OUTP, HOLDP) is on the left and the N side on the right. From the top down
you find:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Well
   * - A
     - the twenty-three current sources on VBP: tail, loads, CMFB sources,
       booster tails M40 and M41, the VC sources M66 and M67, the sinks'
       reference source M69 and A2's sources
     - VDDA
   * - B
     - CMFB sense pairs, PMOS cascodes M25 and M26, A2's pair
     - CS1, VDDA, SP, SN, VDDA, CS2
   * - C1, C2
     - the input pair M7 and M8 with their dummies, and in C1 the booster
       pairs M42 and M60, M43 and M61
     - VDDA
   * - strip
     - the VFREF divider, R1 above R2, each a 60 µm rhigh bar along the
       strip
     - substrate
   * - D1, D2
     - folding sinks M9 to M20, M46 and M47, seven in D1 around their diode
       M70 on the axis and eight in D2
     - substrate
   * - E
     - NMOS cascodes M23 and M24, clamps M44 and M45, and the booster
       compensation capacitors C8 and C9 at the outer ends
     - substrate
   * - F
     - the output clamp diodes XMCP and XMCN either side of the axis, the
       CMFB share stacks, the booster mirrors M62 to M65, the CMC diode M39
       and the VC diode M68
     - substrate
   * - TN, TP
     - the NMOS and PMOS halves of the S1 T-switches, in TN the output
       clamp switches XMSN and XMSP, and the compensation capacitors C6 and
       C7 at the outer ends
     - substrate, VDDA
   * - bottom
     - the hold capacitors, and A2's four rhigh resistors on the axis
       between them
     -

Each row has its gate tracks above the devices and its tap strip and
source/drain tracks below. Metal2 drops from every terminal to a Metal3
track, and Metal4 risers join the rows. VDDA and VSSA run as Metal4 rails at
both edges, 35.3 µm and 36.8 µm from the axis. The sink rows reach 27.8 µm
from the axis, and their tap strips run out to the VSSA rails like those of
rows E and F. The input pair's body is VDDA, so its source columns reach
TAIL through a Metal3 track of their own and the tap strips of rows C1 and
C2 run out to the VDDA rails. The hold capacitors' bottom plates reach the
VDDA rails through Metal5 tabs above them, and their top plates leave in
TopMetal1 and step down to Metal4 through a Metal5 island. Every well is
tied inside the cell, and VSSA is the only substrate tie.

Matching
--------

The input pair is a two-dimensional common centroid. Each of its two rows
holds ten finger pairs in the order ABBAABBAAB above BAABBAABBA, where A is
M7 (gate on INP, drain on FN) and B is M8 (gate on INN, drain on FP), so the
centroids of M7 and M8 coincide in both directions. A dummy finger closes
each end of both rows, with its gate and both columns on TAIL.

The folding sinks are a two-dimensional common centroid in rows D1 and D2
at a 7 µm pitch, with A on FP and B on FN. D1 runs ABB, M70, AAB and D2 runs
ABBABAAB, the units of D2 sitting half a pitch off those of D1. Seven units
a side cannot form a plain mirror image, so each row is its own mirror image
with A and B swapped. Each row holds as many A units as B units (three in
D1, four in D2), so the centroids of FP and FN coincide on the axis between
the two rows, and M70 sits on the axis at the centre of D1. Their second
moments along the rows are equal as well. Every sink has its drain on the
column nearer the axis.

Each booster pair is one four-finger device in the order M60, M42, M42, M60,
so the two devices share a centroid, and the N side's pair mirrors it. In
row A, M69 sits on the axis between the VC sources M66 and M67, and the
tail, load, CMFB, booster and A2 sources follow in mirrored pairs outwards.
Each CMFB share is one three-finger stack whose inner columns are CP1 and
CP2 (CN1 and CN2). The share stacks, the booster mirrors, the cascodes M23
and M24, and M25 and M26, are mirror images on either side of the axis, as
are A2's pair M5 and M6, each in its own well next to the axis. R1 and R2
run side by side over their whole length. The hold capacitors, the
T-switches and the compensation capacitors are mirrored about the same axis.

The output clamp is drawn as two mirrored paths, so OUTP and OUTN carry the
same load. The diode XMCP sits left of the axis in row F and XMCN right,
each with its drain and gate on the outer column. Each switch sits in row TN
on the far side from its diode, XMSN at the left and XMSP at the right,
where its gate joins the S1B track of the T-switches. CLP and CLN leave the
diodes on one track height and drop to row TN through Metal4 risers 14.5 µm
from the axis. CLP crosses the axis on a short track of its own. The
extraction below gives 0.878 fF from OUTP to CLN and from OUTN to CLP, and
0.50 fF and 0.51 fF from S1B to CLN and CLP.

A few details keep the stored offset clean. A VCMO riser runs between each
output riser and its hold-node riser, so the output's swing couples little
onto the hold node. Both switch phases rise on both sides of the axis, so
that the two hold nodes see the same clock coupling. No output track crosses
a hold riser in row F. The compensation capacitors are centred on row TN,
well above the hold capacitors, because lower down their top plates couple
the outputs onto the hold capacitors' top plates. The booster compensation
capacitors C8 and C9 are centred on row E, level with the cascodes, where
their top plates reach the GP and GN risers 22 µm from the axis and their
bottom plates the VSSA rails.

The extraction by ``signoff extract signoff/kiezo_core.toml kiezo_core``
gives the hold nodes these couplings.

.. list-table::
   :header-rows: 1

   * - To
     - HOLDP
     - HOLDN
   * - its own output
     - 0.143 fF
     - 0.143 fF
   * - the other output
     - none extracted
     - none extracted
   * - S1
     - 0.138 fF
     - 0.138 fF
   * - S1B
     - 0.101 fF
     - 0.100 fF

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
   * - VBP, VBPC
     - Metal3
     - left end of their gate tracks
   * - VBN, VBNC
     - Metal3
     - stubs above row A, because no device in A1 uses them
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

All figures below come from ``signoff run -j 4 signoff/kiezo_core.toml``
on the extracted layout, which passed with DRC clean, LVS matching 94
devices and 15 ports, and the planted fault caught. The wiring capacitance
is the sum of the capacitors in build/extracted/kiezo_core.spice, the
figure kiezo_core.wiring_fF of ``signoff run -j 1 signoff/kiezo_core.toml
--only pex`` on commit 46aea74, whose layout is that of commit 62f0035.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Drawn area (bounding box)
     - 10779 µm²
   * - Wiring capacitance
     - 639.3 fF

The schematic of A1 carries the wiring capacitance of its nets in the same
extraction as its estimated wire loads, each to VSSA. A net's figure is the
sum of every extracted capacitor on it, to ground and to other nets, from
``make pex`` on commit 698caa3 and ``python3 scripts/wiring_load.py
build/extracted/kiezo_core.spice fp fn xa1_tail OUTP OUTN xa1_gp xa1_gn``.
The devices' junction and gate capacitances are not included, because the
models give them in both views.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
     - Wire load in the schematic
   * - FP
     - 72.28 fF
     - 72.3 fF
   * - FN
     - 67.23 fF
     - 67.2 fF
   * - TAIL
     - 56.70 fF
     - 56.7 fF
   * - OUTP
     - 29.19 fF
     - 29.2 fF
   * - OUTN
     - 29.48 fF
     - 29.5 fF
   * - GP
     - 20.84 fF
     - 20.8 fF
   * - GN
     - 20.93 fF
     - 20.9 fF

If you change the layout, run ``make pex`` and the script again and update
the wire loads in xschem/kiezo_input_amp.sch with the commit named beside
them.

The row core_a1_gain holds A1's differential DC gain through the extracted
core at least at 40 dB. Its bench, benches/core_gain.sp, opens S1, holds the
hold nodes at A1's outputs through inductors that are open in AC, and loads
the outputs with the comparator's 8.1 µm hold capacitors. The core is biased
by kiezo_bias's schematic at the run's corner. A replica of the bias's unit
PMOS with its drain at 0.4 V gives the unit current, which the row
core_unit_current holds within ±35% of its typical value at the corner
(1.04, 0.77 and 1.63 µA at tt, slow and fast), so a bias that never started
fails that row, where A1's gain alone would still pass. The CI run of commit
f75fb48 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain, vcm 0 V
     - gain, vcm 0.3 V
     - unit current over typical
   * - tt
     - 79.49 dB
     - 79.21 dB
     - 0.999
   * - slow
     - 82.80 dB
     - 82.80 dB
     - 0.994
   * - fast
     - 59.53 dB
     - 59.20 dB
     - 0.998

A copy with the bias resistor cut off (tests/cases/bias_dead.patch) read a
unit current of 0.113 of typical at tt and missed core_unit_current, while
its gain of 54.0 dB still passed core_a1_gain (``signoff sim
signoff/kiezo_core.toml core_gain`` on commit b761e3a).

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
   * - A1's 60 µm VFREF resistors do not fit between the hold capacitors,
       which are 36.4 µm tall
     - the gap on the axis only holds A2's short resistors
     - R1 and R2 are placed turned by 90 degrees, along a strip of their own
       between rows C2 and D1
   * - each hold node coupled 0.51 fF to its output when the compensation
       capacitors sat between the switch rows
     - their top plates came within 4 µm of the hold capacitors' top plates
     - the compensation capacitors are centred on row TN, well above the
       hold capacitors
   * - OUTN coupled 0.88 fF to CLP but OUTP only 0.49 fF to CLN, and S1B
       0.92 fF to CLN against 0.41 fF to CLP
     - CLP and CLN crossed the axis on two track heights
     - both run out on one height and CLP crosses on a short track of its
       own
   * - fifteen folding sinks 6 µm long no longer fit in one row
     - at a 7 µm pitch the outer units would reach 52 µm from the axis,
       past both rails
     - the sinks are split over rows D1 and D2 as a two-dimensional common
       centroid
   * - a script error in Magic still ends with exit status 0
     - Magic stops the script and quits normally
     - ``make layout`` checks for the GDS that the script writes last

Planted fault
-------------

tests/faults/pair_drains_crossed.patch straps the input pair's drain columns
to the wrong folded nodes, M7 onto FP and M8 onto FN. The [[fault]] entry in
signoff/kiezo_core.toml rebuilds the layout with it, and LVS reports FP and
FN wired differently from the schematic.
