Design failures
===============

Each entry gives what failed, the cause and the fix. Figures come from
schematic runs of ``signoff sim signoff/kiezo.toml BENCH`` at the corner
named, unless the entry says otherwise.

Trip bench gave no figure
-------------------------

The first trip deck printed two trip levels and no error. ngspice 45 refuses
``meas tran NAME deriv VECTOR`` ("function 'deriv' currently not supported"),
so the measurement found no slopes and stopped. At the slow corner the
200 µV/µs ramp also reached its 26 mV top before TRIP rose, and ``find``
returned the top of the ramp as if it were a trip.

The slope is now taken as a vector (``let slope = deriv(output)``) and read
with ``find ... at=``. Each edge is handed to the measurement with its time,
its refresh's end and its ramp's start and top, and the measurement refuses
an edge within 5% of either end of its ramp or outside the last quarter of its
refresh. The ramps reach 25 mV 12 µs before each refresh ends and top out at
26.3 mV and 27.3 mV. Over 30 samples at each corner and both common-mode ends
(``signoff sim signoff/kiezo.toml trip --corner tt,slow,fast --samples 30``)
every run gave a figure, from −307 µV to +383 µV.

Whole-circuit runs were four times too slow
--------------------------------------------

Every whole-circuit deck carries the sequencer's RTL in ``d_cosim``, and any
XSPICE device makes ngspice cut trtol from 7 to 1. With ``reltol=1e-4`` and
gear integration on top, a trip run took about 100 s of one core. The
configuration now sets ``xtrtol=7`` and leaves every other tolerance at its
default. Both settings were run on the same decks at vcm 0.3 V on a copy of
the configuration that differed only in its option line:

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - gear, reltol 1e-4
     - xtrtol=7
   * - main, tt: trip_mv, run time
     - 25.1523 mV, 58 s
     - 25.1524 mV, 14 s
   * - main, slow
     - 25.2127 mV, 56 s
     - 25.2127 mV, 13 s
   * - delay, tt: tpd_us, run time
     - 1.3468 µs, 33 s
     - 1.3466 µs, 8 s
   * - delay, slow
     - 1.4814 µs, 29 s
     - 1.4882 µs, 8 s
   * - trip, tt: slower edge, run time
     - 25.4881 mV, 112 s
     - 25.4889 mV, 25 s
   * - trip, slow
     - 25.6485 mV, 102 s
     - 25.6471 mV, 24 s

No deck stopped with "timestep too small" under the default integration, so
none keeps gear.

Supply deck stops at a clock edge
---------------------------------

The supply deck runs the whole circuit with the sequencer as 80 kit cells.
It stops with "timestep too small" and "trouble with node clk", always 1.5 ns
to 2.5 ns into a clock edge, at a time that moves from run to run of slightly
different netlists (0.36 µs to 54 µs). Between edges the voltage on CLK
alternates by ±75 µV from one time point to the next, the trapezoidal ringing
of a 50 ohm source into a few hundred femtofarads, but gear and backward
Euler integration stop as well. The sequencer's cells alone on the same
clock stopped the same way at 83 µs, while one toggling flop of the same
kind ran 4,000 clock cycles and 21 of them side by side ran 800 cycles without
a stop, and the analog part alone or with the RTL sequencer never stops.

These changes were tried at tt on short windows, and each still stopped:
gear and backward Euler integration, ``itl4=100``, ``gmin=1e-10``,
``trtol=1``, ``chgtol=1e-16``, ``abstol=1e-13`` with ``vntol=1e-7``, KLU,
``cshunt``, ``rshunt`` of 1 Tohm and 10 Gohm, a clock buffer in front of the
flops, 1 pF and 10 pF on the clock pin, and a 10 ns time-step ceiling. A 5 ns
ceiling and a 1 Gohm shunt on every node ran their short windows (12 µs and
4 µs) but were not run over a whole refresh, and a 1 Gohm shunt would itself
add about 1 µA to the supplies.

The cause is not found, and supply_current stays open in signoff/pending.
A one-off copy of the deck with the RTL sequencer in place of the kit cells
gives 28.99 µA from VDDA and 0.02 µA from VDDD at tt, which leaves out the
logic's own current. That copy is not kept.

Supply deck with the routed sequencer
-------------------------------------

The supply deck now takes the sequencer from the OpenROAD flow's own netlist,
125 kit cells with the clock tree and the port buffers (Sequencer flow,
"Transistor netlist"). It still stops. ``signoff sim signoff/kiezo.toml
supply --corner tt`` stopped at 0.360 µs, during the 1 µs supply ramp, with
"trouble with node xdut.xana.vcmo".

Copies of that run's deck were then run by hand in ngspice at tt, each with
the changes listed. The deck's own option line carried each option, after the
header's ``xtrtol=7``.

.. list-table::
   :header-rows: 1

   * - Change
     - Window
     - Stop, node
   * - none
     - 2 µs
     - 0.360 µs, xdut.xana.vcmo
   * - sequencer left out
     - 2 µs
     - none
   * - analog part left out
     - 2 µs
     - none
   * - VDDD at 1.2 V from the start
     - 2 µs
     - none
   * - gear
     - 2 µs
     - 0.338 µs, xdut.xana.vbn
   * - gear, from an operating point (no ``uic``)
     - 2 µs
     - 0.300 µs, clk
   * - ``xmu=0.3``
     - 2 µs
     - 0.338 µs, xdut.s2
   * - ``pivtol=1e-20 pivrel=1e-2``
     - 2 µs
     - 0.360 µs, clk
   * - ``reltol=1e-4``
     - 12 µs
     - 6.75 µs, clk
   * - CLK from an sg13g2_buf_4 on VDDD, whose input is the pulse source
     - 8 µs
     - 4.00 µs, xdut.xseq.net7
   * - the same with ``reltol=1e-4``
     - 8 µs
     - 7.25 µs, rst_n
   * - every logic input from a kit buffer on VDDD
     - 12 µs
     - 0.300 µs, ref
   * - gear, supplies ramping over 1 µs
     - 12 µs
     - 0.350 µs, trip
   * - the same with ``reltol=1e-4``
     - 16 µs
     - 3.75 µs, xdut.xseq.net7
   * - gear, 2 µs supply ramp
     - 88 µs
     - 7.00 µs, clk
   * - gear, ``reltol=1e-4``
     - 88 µs
     - 17.0 µs, xdut.s2

Two kinds of stop can be told apart. The first comes during the supply ramp.
With every node saved up to the stop at 0.360 µs, the latch nodes of every
flip-flop stay near half the supply, under reset, until the supply reaches
about 0.43 V, and then all of them leave it within one 20 ns step. The next
step cannot be placed. ``reltol=1e-4``, with or without gear, and gear with a
2 µs ramp all passed this point.

The second comes later, always 1.5 ns to 2.5 ns into a clock edge, rising or
falling, on a node that changes from run to run. Static nodes such as rst_n
and the input of the S1 output buffer (net7) are among them, and it happens
with the clock fed from a kit buffer as well as through 50 ohm. A clock
shaped as a real driver would be does not remove it, and neither does gear.
Newton fails there all the way down to a step of 2.5e-20 s, where the
capacitance at every node should dominate, which points at the device
equations rather than at the step control. The cause is not found.

The routed sequencer is also far slower to simulate than the analog part.
The analog part alone ran the first 2 µs in 1.5 s and the sequencer alone in
9.8 s. The whole deck cost 12 s to 20 s of one core per simulated µs in the
longer runs above (gear with ``reltol=1e-4``: 17 µs in 270 s), so the 88 µs
deck would take 18 to 30 minutes against the 40 s ceiling for a whole-circuit
run. supply_current and supply_run_time stay open, and the deck is unchanged
apart from its netlist.

The routed sequencer was then run alone, to find the cause without the
analog part. That deck holds the 125 cells on VDDD at 1.2 V from the start,
with CLK through 50 ohm with 5 ns edges, RST_N released at 2.1 µs and both
REFRESH pins at ground through 50 ohm. S1, S2, S3, COMP_RST and READY each
drive an sg13g2_inv_1 input, and READY also an sg13g2_and2_1 input, as in the
analog part. The cells are the kit's own SPICE netlists, with no wire load.
The deck was run by hand in ngspice 45 at tt over 20 µs, with each
change below on its own option line. The times are the user CPU times of
single runs on one core.

.. list-table::
   :header-rows: 1

   * - Change
     - Stop, node
     - CPU time
   * - none
     - 6.25 µs, _038_
     - 65 s
   * - ``cshunt=1e-16``, over 10 µs only
     - none
     - 107 s
   * - ``cshunt=1e-17``
     - 2.50 µs, _011_
     - 30 s
   * - ``cshunt=1e-17``, gear with ``maxord=2``
     - 9.00 µs, net7
     - 126 s
   * - ``cshunt=1e-17 trtol=1``
     - 7.00 µs, _011_
     - 114 s
   * - ``cshunt=1e-16``, gear with ``maxord=2``
     - 3.50 µs, net7
     - 50 s
   * - ``itl4=50``
     - 6.25 µs, _038_, the same step and current as with none
     - 85 s
   * - KLU
     - 3.75 µs, net7
     - 28 s
   * - ``chgtol=1e-16``
     - 2.75 µs, _011_
     - 26 s
   * - ``chgtol=1e-16``, gear with ``maxord=2``
     - 11.25 µs, net7
     - 167 s
   * - 2 ns time-step ceiling
     - 5.00 µs, _011_
     - 79 s
   * - 2 ns ceiling, gear with ``maxord=2``
     - 3.75 µs, net7
     - 60 s
   * - a copy of the kit's MOS model card with ``rint=0``, which removes the
       gate-resistance node of every device (a diagnostic, not a fix)
     - 3.75 µs, net7
     - 29 s

The whole deck with ``cshunt=1e-16`` stopped at 0.340 µs in the supply ramp
(node trip). A smaller deck with the clock tree alone, a root and four leaf
sg13g2_buf_4 and six sg13g2_dfrbpq_1 each toggling through an inverter from
Q to D, stopped at 15.75 µs on the root buffer's first-stage output (xr.net1),
2.55 ns into a falling edge. Over 60 µs it ran to the end with
``cshunt=1e-16``, with gear, and with ``chgtol=1e-16``, and it stopped at
35.0 µs with ``chgtol=1e-17`` and at 14.5 µs with gear and ``reltol=1e-4``.
One sg13g2_buf_4 alone, five of them, two flops behind two buffers, and one
flop on the clock pin each ran 60 µs.

Between edges the routed sequencer rings under trapezoidal integration.
With every node saved in the ``cshunt=1e-17`` run, 711 of its 4,320 unknowns
alternate from one time point to the next, by about ±2.5 mV on the clock-tree
nets and on the gate nodes inside the PSP devices, and the ringing does not
decay before the next edge. Gear removes the ringing but not the stops.

The stops do not come from a long step. In the clock-tree deck the last
accepted step was 1.05 ns, with the root buffer's first stage halfway through
its swing, and a 2 ns ceiling on the sequencer alone still stopped 1.4 ns into
an edge. ``itl4=50`` stopped at the same time point as the default, to the
last digit, so Newton does not merely need more iterations there.

The OSDI load routine in the ngspice sources always evaluates an OSDI device,
and the PSP model is loaded that way, at the last Newton iterate. When
ngspice retries a step that did not converge, a built-in MOS model predicts
its terminal voltages from the accepted points before it, but an OSDI device
starts from whatever the failed attempt left behind. If that attempt
diverged, every retry starts from the same wrong point, which fits a step
that shrinks to 2.5e-20 s and a stop reported on nodes that were not moving
(net7, _011_, rst_n). This is the likely cause of the stops at the clock
edges. It was read from the sources and not shown by a run, because no
ngspice with step tracing was built.

The logic's mean current also depends on the step control. One unloaded
sg13g2_buf_4 on the same clock drew 0.193 µA from 4 µs to 60 µs with the defaults,
0.156 µA with gear, 0.129 µA with ``chgtol=1e-17`` and 0.128 µA with
``trtol=1`` (0.191 µA with ``cshunt=1e-16``). The defaults overstate it by
half, so a transistor figure for the sequencer needs ``chgtol=1e-17`` or
``trtol=1``, at 1.5 to 1.9 times the time points.

Neither the sequencer alone nor the whole deck ran a whole refresh under any
of these options, so the supply bench could not be split into an RTL run of
the whole circuit and a transistor run of the sequencer alone either. The
deck is unchanged. ``signoff sim signoff/kiezo.toml supply --corner tt``
stopped again at 0.360 µs (node xdut.xana.vcmo) after 13 s. The sequencer
alone cost about 10 s of one core per simulated µs with the defaults and
with ``cshunt=1e-16``, and 15 s with gear and ``chgtol=1e-16``, so an 88 µs
run with it as transistors would take 15 to 22 minutes against the 40 s
ceiling.

Supply deck over a whole refresh
--------------------------------

The routed sequencer now carries the wire load of every net from the flow's
SPEF (Sequencer flow, "Transistor netlist"), and the supply deck places time
points on the clock edges by a PWL source whose corners are breakpoints.
Between edges the step is 20 ns. The cells' charges stay under the
truncation-error tolerance, so ngspice sets no shorter step for them by
itself, and a uniform 1 ns step over the 88 µs deck costs 88,000 points.
Three settings were tried on the sequencer alone (125 cells on 1.2 V from the
start, RST_N released at 2.1 µs, REFRESH at 00, the outputs loading inverters
on a supply of their own), with the mean VDD current taken over the 64 µs
from the first opening of S1. Each run was made by hand in ngspice 45.

#. CLK through 50 ohm with 5 ns edges, KLU, and breakpoints every 0.5 ns over
   the first 10 ns of each edge. The deck ran to its end at tt (1.714 µA) and
   at slow (1.389 µA), and stopped at fast at 30.50 µs (node net7). With
   breakpoints every 1 ns it stopped at tt at 30.75 µs, and KLU with a
   uniform 1 ns step stopped at 3.00 µs. These runs used ngspice's default
   two OpenMP threads, because the hand-written .spiceinit did not set
   ``num_threads=1`` as signoff does (1,013 s of user time for 681 s of wall
   time at tt, four runs side by side).
#. CLK, RST_N and REFRESH from kit buffers (sg13g2_buf_1) on a supply of their
   own, with the same settings. It stopped at tt at 9.00 µs (net7). Over
   12 µs the same deck passed that point with any one of ``rshunt=1e12``,
   ``gmin=1e-15``, gear, ``chgtol=1e-17``, ``reltol=1e-4``, ``cshunt=1e-17``,
   or the default solver in place of KLU. A stop that any small change moves
   fits the OSDI retry cause given above. net7 is also the first node of the
   routed netlist, and ngspice likely names the first node that fails its
   convergence test, so the node in these stops says little about where the
   trouble starts.
#. The kit buffers of the second setting, KLU and ``rshunt=1e12``. The deck
   ran to its end at every corner: 1.638, 1.377 and 4.282 µA at tt, slow and
   fast, in 836, 902 and 862 s of one core (four runs side by side). With gear
   in place of the shunt, fast ran too and gave 3.966 µA, 7% less.

The supply deck took the third setting, with the breakpoints moved to 2 ns to
8 ns into each edge, where the clock buffer switches and the cells follow.
Under signoff, with the former rhigh bias and both supplies ramping over
1 µs, the deck ran to its end at tt (34.95 µA, 1.652 µA of it on VDDD) and at
fast (87.86 µA), and stopped at slow at 0.451 µs in the supply ramp (node
xdut.xana.xbias.nr). With the rppd bias it stopped at slow at the same time
(node xdut.xana.vbp). Over 3 µs at slow the stop went away with VDDD up from
the start, with both supplies up from an operating point, and with
breakpoints every 1 ns from 0.1 µs to 1.2 µs, and it moved to 0.851 µs with a
2 µs ramp. With VDDD up from the start and VDDA ramping alone, the whole
deck ran to its end at slow (25.91 µA, 1.388 µA on VDDD) and at fast (57.23
µA, the same as with both ramping), but stopped at tt at 33.00 µs, 2.8 ns into
a clock edge (node xdut.xana.vbpc). The deck keeps both supplies ramping,
which reaches the end at tt and fast, and supply_current_corners stays open
at slow (signoff/pending).

Halving the largest step checks the setting. With a 10 ns step and
breakpoints every 0.25 ns, the tt run of the supply deck (former bias, both
supplies ramping) gave 1.605 µA on VDDD against 1.652 µA, 2.8% less, and
33.300 µA on VDDA against 33.300 µA. On the sequencer alone with CLK through
50 ohm it gave 1.676 µA against 1.714 µA, 2.2% less. Both are within the 5%
that the setting must hold. The 7% between gear and trapezoidal integration
at fast (third setting above) is not covered by that check.

Supply deck split into the analog part and the sequencer
--------------------------------------------------------

The whole supply deck stopped at slow at 0.451 µs in the supply ramp, and its
sequencer cost about 15 minutes of one core at every corner. The supply bench
now runs two decks side by side and adds their currents over the same
refresh, each window taken from its own first opening of S1 after reset.

The analog deck holds kiezo_analog with the sequencer's RTL in d_cosim, as
the other whole-circuit decks do, and needs none of the cells' solver
settings. Its VDDD feeds only the switch drivers, the comparator-reset
drivers and the AND2. It reached its end at every corner in 27 s to 42 s of
one core, including slow, where the bias starts as in the main deck.

The sequencer deck holds the 125 routed cells with their SPEF capacitances,
the inputs behind kit buffers on a supply of their own, and the loads that
kiezo_analog puts on the outputs. Under the whole deck's settings
(trapezoidal integration, KLU, a 1 Tohm shunt, breakpoints every 0.5 ns from
2 ns to 8 ns into each edge) it stopped with "timestep too small", and
every trapezoidal variant below stopped at one corner or another. Each run below was made by hand in
ngspice 45 on the deck rendered with signoff's header for that corner.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - slow
     - fast
   * - trapezoidal, supplies ramping over 1 µs
     - 55.0 µs
     - not run
     - not run
   * - gear, supplies ramping over 1 µs
     - 0.31 µs, in the ramp
     - not run
     - not run
   * - trapezoidal, supplies up from an operating point under reset
     - end, 1.650 µA
     - 5.25 µs
     - end, 4.279 µA
   * - the same with ``vntol=5e-5 abstol=1e-11``
     - 75.0 µs
     - end, 1.387 µA
     - end, 4.279 µA
   * - the same with ``trtol=1e6`` and a 100 ns step ceiling
     - 15.5 µs
     - 23.5 µs
     - not run
   * - gear, supplies up from an operating point, ``vntol=5e-5 abstol=1e-11``
     - end, 1.568 µA
     - end, 1.347 µA
     - end, 3.963 µA

Every stop under trapezoidal integration fell 2.7 ns to 3.8 ns into a clock
edge. With every node saved, the last accepted point of the tt stop at
75.0 µs had the clock input buffer's output starting to rise, and the next
step of 0.22 ns could not be placed however it was cut. Over 3 µs to 13 µs at
tt, 151 of 4,627 time points were rejected, all by the truncation error:
with ``trtol=1e6`` none were rejected and with ``itl4=40`` the same 151 were.
Newton did not fail at all there, so a stop comes from a single failed
point from which no shorter step recovers. With the truncation error
switched off and a 100 ns step between edges the deck stopped within 16 µs
at tt and 24 µs at slow, and the mean current over 3 µs to 13 µs rose by
4.4%.

The sequencer deck keeps gear integration, which carried it through a whole
refresh at every corner. Gear reads the logic current 5.0%, 2.9% and 7.4%
lower than trapezoidal integration at tt, slow and fast. Halving the largest
step to 10 ns, with breakpoints every 0.25 ns, moved it by 2.5% at tt and
0.2% at fast, and moved the analog deck's current by less than 0.01% at
both. Breakpoints every 1 ns instead of 0.5 ns cost the same over 3 µs to
13 µs at tt (134 s against 135 s of one core), because gear then rejected
more points, and read 1.6% less. The sequencer deck takes 854 s to 920 s of
one core at each corner, so the supply bench still runs about 15 minutes,
with the analog deck done in under a minute on a second core.

``signoff sim signoff/kiezo.toml supply --corner tt,slow,fast`` then gave
35.19, 25.87 and 56.92 µA. The whole deck gave 35.28 µA at tt and 57.23 µA
at fast in the CI run of commit 432993f, so the split reads 0.25% and 0.55%
less, nearly all of it the lower logic current under gear.

Sequencer deck within CI time
-----------------------------

The supply bench's sequencer deck took 936 s of one core at tt
(``signoff sim signoff/kiezo.toml supply --corner tt`` on commit 698caa3,
1.5677 µA on VDDD, 35.19 µA in all), so the slow and fast runs of
supply_current_corners, which start after the locked rows, kept CI over its
30 minutes. A few minutes at each corner was sought first, on copies of that
commit's sequencer deck rendered by signoff and run by hand in ngspice 45 on
one thread.

ngspice's statistics over the first 12 µs at tt show where the time goes:
4,884 time points and 15,128 Newton iterations in 148 s, of which 136 s is
the loading of the sequencer's 1,214 PSP devices and 6 s the factoring and solving. A
half clock period takes about 100 points. About 75 of them fall between 2 ns
and 8 ns, where each of the 13 breakpoints restarts the step at a tenth of
its spacing, and about 25 of these are set by the truncation error where the
cells switch (2.5 ns to 3.5 ns at tt). Over 0 to 8 µs at tt, cutting the
breakpoints after 4 ns to 5, 6 and 8 ns and lifting the 20 ns step ceiling
to 250 ns took the run from 97 s to 70 s, and the mean over 3 µs to 8 µs
moved by 0.02%. ``trtol=50`` or ``reltol=4e-3`` on top took it to 49 s or
60 s but moved the mean by 11% or 7%, and a deck without the breakpoints
stopped at 2.75 µs.

Three settings were then run over the whole 88 µs at slow and fast. The
step-halving check halves the step ceiling and the spacing of every
breakpoint, at slow.

.. list-table::
   :header-rows: 1

   * - Setting
     - slow
     - fast
     - halved, slow
   * - breakpoints every 0.5 ns from 2 ns to 4 ns and at 5, 6 and 8 ns,
       250 ns ceiling
     - stopped at 17.0 µs, 171 s
     - stopped by hand after 318 s
     - stopped at 17.0 µs, 207 s
   * - the same breakpoints, 20 ns ceiling
     - 1.3449 µA, 828 s
     - 3.9635 µA, 852 s
     - 1.3793 µA (+2.6%), 1,036 s
   * - the same with ``trtol=50``
     - 1.3006 µA, 603 s
     - stopped at 4.75 µs, 33 s
     - not run

The first setting stopped with "timestep too small" on the clock edge at
17.0 µs, plain and halved. The second differs only in its 20 ns ceiling and
ran to the end. It reads the same current as the committed deck (1.3471 µA
and 3.9635 µA in the run below) and passes the halving check, but it took
828 s and 852 s against the committed deck's 840 s and 858 s, because the
points that the truncation error sets where the cells switch remain. The
third stopped at fast. At about 30 ms a point (3.5 Newton iterations of
about 9 ms), 4 minutes allow about 8,000 points for 88 µs, some 23 for each
half clock period, fewer than the truncation error alone sets there at the
default tolerances. A few minutes per corner is out of reach with this deck
in ngspice, and the deck is unchanged.

supply_current_corners is no longer a row. ``make supply-corners`` runs the
supply bench at tt, slow and fast and fails if a corner gives no figure, and
the locked supply_current row keeps the tt run in CI. ``make supply-corners
SUPPLY_CORNERS_JOBS=1`` on commit fc43206 gave 35.19, 25.87 and 56.92 µA
(1.5677, 1.3471 and 3.9635 µA of it from the sequencer), with the sequencer
deck in 816, 840 and 858 s and the analog deck in 29, 31 and 34 s.

The same runs also read the refresh mean from the charge that a
current-controlled current source copies from VDDD into 1 nF, which follows
ngspice's own integration. In the second setting at slow it read 1.3783 µA,
and 1.3795 µA halved (0.09% apart), while the sampled mean moved 2.6%. With
``trtol=50`` it read 1.4028 µA. The figure still comes from the sampled
mean.

CMFB bench stopped before it ran
--------------------------------

The cmfb deck used ``{vcm}``, but the cmfb_stability row steps only the load
state, so the parameter was never set and ngspice stopped. The deck now sets
its own default and runs both ends of the input common mode in each run, and
each phase margin it prints is judged.

Preamp and startup benches were missing
---------------------------------------

The configuration listed both benches, but neither deck had been written, so
a1_gain and bias_startup had no figure. The preamp deck drives A1 through the
input switches in the comparison phase, with S3 closed onto cc and the
comparator, and holds the stored offset by inductors from the outputs to the
hold nodes (a DC short, open at the 10 Hz read-out). The startup deck ramps
both supplies with every block connected and reads a replica of one unit PMOS
source, and the measurement takes the time from VDDA at 90% until that
current stays within 2% of its final value.

Planted fault on the hold capacitors went unseen by the loop bench
------------------------------------------------------------------

The hold-capacitor fault was first aimed at autozero_loop_stability. The
azloop deck builds its own copy of the core from the leaf cells, so that it
can open the loop at A2's gates, and its own hold capacitors did not change.
The fault is aimed at droop, whose deck includes the core itself: a clean
run gives 10.4 µV at fast and the planted fault 509 µV.

Propagation delay after clipping
--------------------------------

prop_delay was 1.35 µs at tt and 1.49 µs at slow against 1 µs. While A1 is
clipped with SNS 5 mV below the threshold, FP falls below the level that the
booster holds, M42 turns off and GP rises to the rail (1.18 V at tt). After
the overdrive reverses, GP slews back at about 0.6 V/µs into the gate of the
24 µm by 2 µm cascode, and OUTP barely moves until GP is near 0.42 V again.

Each gain-boost output now has a clamp, a 0.5 µm by 4 µm NMOS diode from GP to
OUTP (M44, and M45 on the other side). It conducts only when GP rises a
threshold above OUTP, which the cascode never allows in its saturated range,
so the booster is stopped about 0.6 V below the rail and has little to slew
back. A first clamp of 1 µm by 1 µm cost 1.4 dB of offset-loop gain at fast
through its leakage, so the narrow and long device was kept. The delay bench
gave 0.33 µs to 0.41 µs on the schematic core over tt, slow and fast at vcm 0
and 0.3 V, and 0.35 µs to 0.43 µs on the extracted core in CI.

A shorter cascode (12 µm by 0.5 µm) was also tried, to lighten the booster's
load. It cut A1's gain by about 6 dB, and with it the offset loop's gain, and
the spread of the first ramp's trip reading over 30 samples at slow and vcm 0.3 V grew from 56 µV to 137 µV. It
was not kept.

Comparator kickback in the trip reading
---------------------------------------

With the clamps in place, the slope of A1's output read at each TRIP edge
fell to zero or below in some mismatch samples (two of 30 at tt refused by
the measurement, one at slow read −531 µV). In the last 0.2 µs before TRIP
rises, the comparator starts to regenerate and its input pair kicks the
outputs of A1 through S3, so the slope at the edge no longer follows the
input. The trip deck now reads SNS and the slope 0.4 µs ahead of each edge,
where both are smooth. On the sample that read −531 µV, leads of 0.4 µs to
0.8 µs gave zero-slope points within 10 µV of each other.

CMFB phase margin in blanking
-----------------------------

cmfb_stability was 13.2° at tt in blanking (S1 and S3 open). Two causes were
found, one in the bench and one in A1.

The cmfb and azloop decks found their operating points only through
ngspice's transient fallback, which stops before slow nodes settle. In the
cmfb deck the hold nodes were held at 0.35 V through 1 Gohm, and leakage
lifted them to 0.6 V to 0.9 V, which starved A2 and moved A1's output common
mode 44 mV to 174 mV below VCMO. The same deck then gave different operating
points in load states whose DC circuits are identical. Both decks now set a
1 Tohm shunt on every node (``rshunt``), Newton converges at every corner, and
the cmfb deck holds the hold nodes through 10 Mohm. One azloop run at slow had
not finished after 30 minutes under the fallback and now takes about a
second.

On consistent operating points the margin in blanking was still 17.8° at tt
and 16.6° at slow, with the crossover near 26 MHz. The CMC diode and the two
5 µm by 1 µm CMFB sinks put a pole close to it. These were cut to 1 µm by
0.5 µm and 2.5 µm by 0.5 µm, with the same ratio, which gave 41° at tt.
A 60 fF MIM capacitor on each output (C6 and C7) then moved the crossover in
blanking to about 16 MHz. The cmfb bench now gives at least 59.0° over every
corner, load state and common-mode end.

The output common mode is not centred on VCMO at every corner. The cmfb bench
in CI puts it 14 mV below VCMO at tt, 24 mV below at slow and 92 mV above at
fast, where the sense pairs are close to the end of their range. The shorter
CMFB sinks mirror CMC less exactly at the low drain voltage of FP than the
1 µm devices did. The margins above hold there, but the mirror ratio has not
been re-centred.

One attempt was not kept: a seventh unit sink on each folded node with a
smaller CMFB sink, to lower the loop's gain. It left the CMFB without range
once A2's current changed, and the outputs settled far from VCMO.

Circuit fault moved off the hold capacitors
-------------------------------------------

The planted circuit fault shrank the hold capacitors in the core's netlist.
Once the core is drawn, every bench that holds it simulates its extraction,
so a change to that netlist no longer reaches any run, and a slip in the
layout script is caught by LVS instead. The circuit fault now enters A1's
common-mode compensation capacitors at a tenth of their size in A1's
schematic, which the cmfb bench, still run on the schematic, catches as a
phase margin near 41° at tt in blanking (run by hand on one copy of the
cmfb deck).

Hold uncertainty filled the sequencer with delay cells
------------------------------------------------------

The first flow run set a clock uncertainty of 0.25 ns for setup and hold
alike. At the fast corner a flip-flop's clock-to-Q delay is about 0.11 ns, so
every register-to-register path and every reset removal check failed hold by
the uncertainty, and the flow inserted 45 sg13g2_dlygate4sd3_1 cells. The
routed block grew to 167 cells, each of them more devices in the supply deck.
The hold uncertainty is now 0.05 ns and the setup uncertainty stays at
0.25 ns. The flow then inserted 3 delay cells, the block has 125 cells, and
the hold slack is 0.103 ns at fast and 0.314 ns at slow
(``signoff sim signoff/kiezo.toml flow``).

Offset-loop time constant read through a charge step
----------------------------------------------------

The model bench first timed the offset loop from the moment S1 closes for its
5 mV sample, and at fast it read 14 ns. When S1 closes, A1's output, which
sits at a rail, shares its charge with the hold capacitors, and that step
alone covered more than 63% of the way to the final value. The loop is now
timed from 0.2 µs after S1 closes, after the charge step, which gives 0.66 µs
at tt, 0.94 µs at slow and 0.40 µs at fast.

Many-refresh decisions outside the last quarter
-----------------------------------------------

The first many-refresh stimulus held SNS 100 µV below the threshold and then
ramped it at 20 µV/µs. With about 40 µV of noise the comparator often decided
before the ramp, and with SNS 400 µV below it once decided as S3 closed,
from the stored offset that A1's output still carried (Real-number model,
"Limits of the model"). The ramp now starts 2 mV below the model's own
falling threshold and crosses its rising threshold 51 µs into each period.
A fixed start level also failed under the planted VCMO fault, where A1's gain
of 25 dB widens the hysteresis band at the input to over 1 mV, so both the
start level and the ramp's delay follow the model's parameters.

Model bench stopped under the planted bias fault
------------------------------------------------

The first run of the VCMO diode fault was not counted as a catch, because the
model bench refused A1 gains under 20 dB (18 dB at slow under the fault) and
exited, and signoff takes an exit as a crash. Later the slow-crossing run
stopped the same way, because its ramp started below the falling threshold
and never reached the rising one across the wider band. The bench now refuses
only a gain that does not amplify, the slow crossings start 100 µV below the
rising threshold, and a failed comparison with the transistors leaves only
trip_match_uv unprinted, so the model's own figures still reach their rows.

CMFB bench loaded A1's outputs in sampling
------------------------------------------

The cmfb deck held the hold nodes at a fixed 0.35 V through 10 Mohm. In
sampling, S1 joins the hold nodes to A1's outputs, so the two resistors tied
the outputs to a fixed source, a load that the circuit does not have. It cut
the common-mode loop's gain at 10 Hz in sampling from 40.0 dB to 35.4 dB at
tt, from 38.4 dB to 33.8 dB at slow and from 33.6 dB to 31.4 dB at fast, and at
fast it pulled the output common mode 2.4 mV below its level in blanking. In
blanking and comparison the hold nodes sat 124 mV below the outputs at fast,
which moved the output common mode by 1.7 mV through A2. The comparator was
also stood in for by two 3.2 µm by 3.2 µm MIM capacitors behind S3.

The deck now finds a sampling operating point at the same corner and input
common mode first, parks the hold nodes at its output common mode, and raises
the resistors to 1 Tohm in sampling, where S1 holds the nodes. The comparator
inputs are parked the same way while S3 is open. A voltage source that
follows the outputs was tried for the hold level, but its DC path through A2
sent Newton to the transient fallback at slow with the input common mode at
0.3 V, which left the outputs at 0.23 V and the hold nodes at 0.84 V. The
comparator itself now sits behind S3 and cc, with its reset released, and
loads the outputs a little less than the capacitors did. The crossover in
comparison rose from 8.9 MHz to 9.4 MHz at tt.

``signoff sim signoff/kiezo.toml cmfb --corner tt,slow,fast --at
load_state=0,1,2 --schematic`` gave these margins before and after the
change, each the lower one of the two input common-mode ends.

.. list-table::
   :header-rows: 1

   * - corner
     - load state
     - before
     - after
   * - tt
     - blanking
     - 59.0°
     - 58.9°
   * - tt
     - comparison
     - 72.7°
     - 72.7°
   * - tt
     - sampling
     - 94.5°
     - 94.0°
   * - slow
     - blanking
     - 59.1°
     - 59.1°
   * - slow
     - comparison
     - 73.9°
     - 73.8°
   * - slow
     - sampling
     - 101.9°
     - 101.4°
   * - fast
     - blanking
     - 65.4°
     - 65.4°
   * - fast
     - comparison
     - 70.0°
     - 70.6°
   * - fast
     - sampling
     - 93.4°
     - 93.3°

The deck also prints the output common mode's offset from VCMO. It is
−14.0 mV and −16.5 mV at tt, −24.0 mV and −26.5 mV at slow, and +90.0 mV and
+86.8 mV at fast, with the input common mode at 0 and 0.3 V.

CMFB share drawn as one long device
-----------------------------------

When A1 was resized for the offset range, the CMFB shares M21 and M22 were
first drawn as single 3.3 µm by 1.5 µm devices against the 1 µm by 0.5 µm
CMC diode M39, for a share of 1.1 times the CMC current. The kit's threshold
depends on length, so the 1.5 µm share ran at three times the CMC current,
and with seven sink units a side the output common mode sat 125 to 130 mV
below VCMO at tt and slow. The share is now three 0.5 µm segments in series, each of M39's
length, so the ratio holds at every corner.

Too little CMFB authority slowed the comparison
-----------------------------------------------

With the shares at 1.1 times the CMC current and seven sink units a side, the
output common mode stayed within 22 mV of VCMO at every corner, but
prop_delay rose to 0.87 µs at slow, from 0.43 µs before the redesign. Before
the input step A1 is clipped, one output near 0.2 V and the other near
0.9 V. The CMFB sense pairs are then fully steered, so the CMC current is the
same as at balance and the loop no longer holds the high output down. A1
must then slew it back with the few hundred nanoamperes that the 5 mV
overdrive unbalances. Keeping the first landing's cascode booster still gave
0.76 µs, so the new booster was not the cause.

Shares at 1.8 times the CMC current with six sink units a side gave back
0.41 µs, but their larger gate area moved the CMC pole down (40° of
common-mode margin in blanking, 52° once C6 and C7 grew to 8.5 µm), and
σ(Vos1) at slow rose to 1.57 mV over 100 DC mismatch samples, against
1.33 mV with the smaller shares.

The fix is a clamp between the outputs, two diode-connected 0.5 µm by 10 µm
NMOS in anti-parallel, which limits the clipped swing to about 0.32 V. With
the small shares prop_delay came to 0.43 µs at slow. The clamp first sat
inside A1 and conducted all the time. At fast, 105 °C, it then leaked at the
75 mV that the stored correction puts across the outputs for 8 mV of Vos1.
A1's gain in sampling fell, and with the larger shares the trip error with
−8 mV in series reached +110 µV at fast, against +67 µV with the same clamp
switched off in sampling. With 1 µm by 1 µm diodes
the DC residual at 8 mV was 261 µV. Each diode now has a switch in series,
driven by S1B, so the clamp is off while S1 samples. At balance it carries
no current whatever the mismatch, so it moves no trip point, and the trip
error at fast with ±8 mV in series came to −53 and +93 µV.

All figures in this entry come from signoff sim runs of the cmfb, delay,
offsetrange and offset_dc benches on trial copies of the schematic
netlists.

Model bench timed the offset loop after it had settled
------------------------------------------------------

The model bench's sample deck put 5 mV in series with A1's input at 21 µs,
while S1 was open, and closed S1 at 23 µs. It timed the loop from 23.2 µs,
to skip the charge that A1's clipped output shares with the hold capacitors
as S1 closes. With A2's degeneration cut to a quarter the loop got faster,
and at fast it had settled within those 0.2 µs, so the bench stopped with
"hold step of 0.000121834 V is too small to time" (signoff sim of the model
bench at fast on the schematic). The deck now steps the offset in as S1
closes, so A1's output has no swing to share, and the loop is timed from the
end of that edge. The same run then gave a loop time constant of 0.123 µs at
fast.

Folding sinks too short for the offset range at fast
----------------------------------------------------

With the sinks 3.6 µm by 4 µm, the offsetrange bench on the extracted core
of commit 41a4a03 gave −65.7 µV and +99.6 µV at fast, vcm 0.3 V, with 8 mV in series, within
0.4 µV of the ±100 µV that the design aims at. The trip error with a series
offset is about Vos1/(1 + gm2·Rout), where Rout is A1's output resistance
while S1 samples. At fast, 105 °C, each sink conducted 1.3 µS at 2.6 µA on
FP, and the fourteen sinks and two shares set the resistance under the
boosted cascodes. The sinks are now 6 µm long. On the schematic the same
bench went from −52.5 and +92.5 µV to −34.0 and +67.2 µV, the output common
mode stayed within 15 mV of VCMO, and prop_delay at slow came to 0.41 µs.
At 8 µm the error fell to −27.7 and +53.0 µV, but the output common mode
rose 37 mV above VCMO at fast. Halving A2's degeneration again
(5.5 µm segments) gave −32.7 and +72.5 µV as well, but raised the stored
noise from 50 µV to 61 µV at fast and left the autozero bench a step too
small to time. The schematic figures in this entry come from signoff sim
runs on trial copies of the schematic netlists.

Trip deck over the 40 s ceiling after A1's resizing
---------------------------------------------------

The resized A1 and its clamp add about twenty transistors to the extracted
core. The trip deck at tt, vcm 0.3 V, took the same 13,453 time points and
36,395 iterations as on the first landing's core, but each iteration cost
about 15% more: run side by side on the same machine, ngspice reported
24.1 s of analysis time against 20.9 s for the first landing's deck. About
half of a run's CPU time is spent outside ngspice's own analysis, in the
sequencer's co-simulation. Copies of the CI decks of commit 74f60c9
(sample 1, vcm 0.3 V), each run alone, took 45.5 s of one core at tt,
53.8 s at slow and 65.7 s at fast with the deck's 20 ns step.

Three changes were tried, and none is kept:

* KLU in place of the default solver gave identical trip readings and saved
  4%.
* A 40 ns step ceiling cut the time points to 9,929 and the runs to 39.9 s,
  39.0 s and 39.2 s, and moved the zero-slope reading by 1.4 µV at most. In
  the CI run of commit 74f60c9 one of the 180 trip_error runs (slow, vcm 0,
  sample 20) stopped with "timestep too small" on SNS at 136.3 µs, and it
  runs through at 20 ns and 30 ns.
* The same with a 1 Tohm shunt on every node carried that sample through, but
  in the CI run of commit 8985c01 another (slow, vcm 0.3 V, sample 21)
  stopped the same way at 73.6 µs. The shunt's line stood inside the deck's
  control block there, so it is not known whether ngspice applied it.
* A 30 ns ceiling took 44.8 s, 49.9 s and 55.0 s, still over the ceiling.

The deck is back at its 20 ns step, and the run time stays open in
signoff/pending.

Whole-circuit runs spent half their time points on the clock's corners
-----------------------------------------------------------------------

The trip deck still took 37 s to 43 s of one core after A1's resizing, and
the co-simulation was suspected. Hand runs of the trip deck (extracted core,
vcm 0.3 V, sample 1) with ``rusage all`` showed otherwise. With the
sequencer replaced by fixed phases and the clock kept, the runs took 2% to
5% fewer iterations, and the device equations took 91% of the analysis
time. The earlier reading that half of each run went on the co-simulation
fits runs with two OpenMP threads, and is withdrawn. With the clock source
removed as well, the iterations fell by half (36,503 to 17,151 at tt). Each
corner of the PULSE source is a breakpoint, after which ngspice cuts its step
to a tenth, so four corners a period cost about ten time points each.

These changes were tried:

* Verilator in place of Icarus inside d_cosim gave the same trip points
  within 1 µV and the same sequencer edges after reset, and saved only
  system time. It is kept, because the clock below needs it.
* Bridge and d_cosim delays of 1 ps added 103 time points and were dropped.
* A digital clock (d_osc) in place of the analog clock brought the trip deck
  to about 23 s, but drops CLK's 50 Ω source, and was not kept.
* The clock's edges are now a tanh of a sine, 5 ns from 10% to 90% and
  centred where the PULSE edges were, still through 50 Ω. The source sets no
  breakpoints. Under Icarus a hand run at fast logged "Error: time
  reversal" from the Icarus shim at a clock edge (82.007 µs), where ngspice
  had rejected a step that the shim had already taken, and such a line voids
  a run. Verilator's shim ran the same deck with no error.

With that clock the trip deck took 31.5 s, 33.4 s and 35.0 s of one core
at tt, slow and fast (sample 1, vcm 0.3 V, three runs side by side), main
14.5 s to 15.8 s and dvdt 26.3 s to 26.7 s. The zero-slope error of sample 1
at fast moved from 26.1 µV to 22.9 µV, and main's trip points by 1 µV or
less. All 30 samples at fast, vcm 0.3 V, ran through (−4.7 µV to +39.5 µV).

Without the clock's breakpoints, the delay deck's step near TRIP's edge was
set by the 20 ns ceiling alone, and prop_delay moved by up to 10 ns at slow.
The delay deck now sets breakpoints every 0.25 ns for 1 µs after its input
step. With breakpoints every 5 ns, 1 ns and 0.25 ns it read 0.293, 0.282 and
0.289 µs at tt, 0.386, 0.389 and 0.385 µs at slow and 0.238, 0.239 and
0.225 µs at fast (vcm 0), so the figure carries about 15 ns of numerical
spread, against its 1 µs limit.

DC offset deck settled on false operating points at tt
------------------------------------------------------

The first long mismatch run of the offset_dc deck on the present circuit
gave no figure for 8 of 1,000 schematic samples at tt, and 32 schematic
samples at tt reached an operating point only through ngspice's transient
fallback. Several of those printed residuals of hundreds of microvolts to
tens of millivolts (−20,893 µV for sample 176 at vcm 0, where Vos1 is
−1.7 mV) without an error line. The transient fallback runs 10 µs and stops,
whether or not the servo has settled. No run at slow or fast needed it. The
trouble node was the bias's VBP, but forcing VBP did not help, and neither
did other gmin or source-stepping settings. Taking the comparator out of the
deck did. Behind the open S3 its latch has floating inputs and no DC state
of its own. The deck now holds the comparator in reset through a parameter
of the core rig, and all 36 troubled samples converged without the fallback,
with Vos1 unchanged where it had been sound. The summary of ``make mc-tail``
and the offsetgroups bench now refuse any run whose log shows the transient
fallback. These runs were copies of the decks that signoff sim wrote on
commit 2f954ef, rerun by hand in ngspice.

The same run on the extracted core then stopped on 2 of 500 samples at fast,
vcm 0, where the last operating point, with both hold nodes at their mean,
converged through gmin stepping with SNS near 42 V and printed a Vos1 of
42,287 mV. The deck's own range check caught both. Far outside its range
the input switch's model gives A1 a false balance. The servo is now limited
to 100 mV about REF, and the two samples gave 1.757 mV and −0.116 mV, while a
sound sample moved by less than 0.1 nV.

Booster loops at 60 degrees in sampling
---------------------------------------

The booster bench, which cuts each of A1's booster loops at its cascode's
gate, read 59.8° of phase margin in sampling at slow, vcm 0.3 V, and 60.0°
at tt, against the 60° of booster_stability (commit a04d17f). The loops
crossed over at 14 to 16 MHz, with only the cascode's gate, the booster's
drains and the clamp on GP and GN. A 6.3 µm square cap_cmim, about 60 fF,
from each of GP and GN to VSSA lowers the pole on the booster output. The
crossovers fell to 9 to 11 MHz and the worst margin rose to 71.0° (tt,
sampling). On the extracted core, a1_gain and core_a1_gain did not move,
autozero_time fell by up to 40 ns and prop_delay rose by at most 3 ns (tt).
On the schematic the offset loop kept its gain and lost at most 0.2° of
margin, and the worst common-mode margin rose from 68.0° to 69.6°.

A first version of the bench loaded the booster output with a plain copy of
the cascode, its source and drain following FP and OUTP, and read 42.7° at
tt in sampling. In the cut FP follows the drive rather than the gate, so the
copy's gate-source capacitance was doubled where the closed loop bootstraps
it. The bench now draws the gate current of a twin, which is the closed loop
forced at GP, from the booster output. Middlebrook's double injection at the
same cut, run by hand on the deck that signoff wrote, agreed within 0.5°:
60.3° against 60.0° at tt and 60.1° against 59.8° at slow, in sampling.

Model missed the transistors at −8 mV
-------------------------------------

The model bench took A1's sampling gain from the DC store deck as the stored
correction over its residual at +5 mV, the offset at which it then compared
the model with the transistors, so A1's gain and gm2/gm1 dropped out of
model_agreement (design review, R26). The gain and gm2/gm1 now come from an
open-loop run on the extracted core (Real-number model, "Opening the loop on
the extracted core"), and the model is compared again with −8 mV in series,
where no parameter is taken.

With only that change, and the injection and drift still read once after the
5 mV sample, the model missed the transistors at −8 mV by 24.7 µV at tt,
25.5 µV at slow and 45.9 µV at fast, against the 25 µV that the design aims
at. At +5 mV it matched within 5.3, 5.7 and 13.7 µV. The transistors' errors
at −8 mV were +22.1, +22.3 and +60.5 µV and the model's −2.6, −3.3 and
+14.6 µV. These figures come from ``signoff sim -j 1 signoff/kiezo.toml
model`` at each corner on a copy of commit 698caa3 with the change made.

A1's gain was not the cause. At fast the DC store deck's residual at −8 mV
is within 2 µV of the model's 8 mV/(1 + A_s·g). Hand runs of the sample deck
at fast with 0 and −8 mV as its series offset showed that S1's injection and
the drift of the hold follow the stored difference, each close to a straight
line. The injection on the hold was −29.0, −70.7 and +37.8 µV with 0,
+35.4 and −56.6 mV stored, and the drift −0.09, −1.30 and +1.85 V/s. The
open T-switch parks its middle node on VCMO, and the hold node couples to it
as S1 opens and leaks towards it while held. Both effects together moved the
trip at −8 mV by about 38 µV at the input.

The sample deck now also holds its sample with no series offset, with SNS
selected and the comparator connected, and the bench takes the injection and
the drift as straight lines through the two held levels. Neither is read at
−8 mV. On commit 6f58bed the match at −8 mV came to 2.0, 3.8 and 6.7 µV, and
at +5 mV to 4.9, 5.6 and 10.3 µV. This was the first attempt at the term.

Model's two-ramp reading moved with its step
--------------------------------------------

The model's testbench read each TRIP edge on its 20 ns sample grid. On the
200 µV/µs ramp one sample is 4 µV of SNS, and the zero-slope extrapolation
magnifies that, so at fast a change of 0.4 µV in the model's residual moved
its two-ramp reading from −25.2 to −29.7 µV. The two-ramp runs now step the
model and sample it every 1 ns. A unit test runs the model in Icarus at
±8 mV and holds its reading within 1.5 µV of the model's static trip point.
At a 20 ns step the same case read 2.1 µV off, and at 1 ns 0.6 µV off.
