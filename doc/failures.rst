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

Open: propagation delay
-----------------------

prop_delay is 1.35 µs at tt, 1.49 µs at slow and 0.50 µs to 0.52 µs at fast
(delay bench), against 1 µs. While A1 is clipped below the threshold, the
gain-boost amplifier of the NMOS cascode sits at the rail and slews back
into the large cascode gate after the input crosses. The fix belongs to A1 and
is not made yet.

Open: CMFB phase margin in blanking
-----------------------------------

cmfb_stability is 13.2° at tt in the blanking state (S1 and S3 open) at
vcm 0, against 45°, while slow and fast give 103° and 47° there. The output
common mode at tt also sits 48 mV below VCMO at vcm 0 and 174 mV below it at
vcm 0.3 V. In the cmfb and azloop decks the operating point fails gmin and
source stepping and is found only by ngspice's transient fallback, which
``signoff run`` notes. Holding the hold nodes from the outputs through
inductors, as the preamp deck does, made the fallback itself fail at tt, so
that change was not kept. Neither the margin nor the operating point is
mended yet.
