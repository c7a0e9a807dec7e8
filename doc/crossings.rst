Corner crossings
================

kiezo is signed off at three corners. The typical corner runs tt transistors
at 1.2 V and 27 °C. The slow corner pairs ss transistors and slow resistors
and capacitors with 1.08 V and 0 °C, where headroom is least, and the fast
corner pairs ff transistors and fast resistors and capacitors with 1.32 V and
105 °C, where leakage and droop are highest. The specification holds over
1.08 V to 1.32 V and 0 °C to 105 °C at any process, so it also covers the
pairings that these corners leave out. The crossings run the shortest bench
of each block at five of them, so that you can see whether a block depends on
the pairing that its corner happens to make.

The crossings
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDDA and VDDD
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.08 V
     - 105 °C
     - wcs
   * - fast_low
     - ff
     - 1.08 V
     - 105 °C
     - bcs
   * - fast_cold
     - ff
     - 1.32 V
     - 0 °C
     - bcs
   * - slow_fast_rc
     - ss
     - 1.08 V
     - 0 °C
     - bcs
   * - fast_slow_rc
     - ff
     - 1.32 V
     - 105 °C
     - wcs

slow_hot and fast_low take the slow and fast corners to the other end of
temperature or supply, and fast_cold runs fast transistors cold at the high
supply. slow_fast_rc and fast_slow_rc keep the supply and temperature of their
corner but give the resistors and capacitors the opposite corner, which moves
the bias current and the time constants against the transistors. The logic
supply parameter vddd equals vdd at every crossing, as at the project's
corners. The bipolar corner follows the transistors, and since kiezo has no
bipolar devices it changes nothing.

Benches
-------

Each block runs its shortest bench once at every crossing. Only the whole
circuit runs at both ends of the input common mode.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Run at
     - Rows that judge it
   * - Bias
     - startup
     - 1 µs supply ramp
     - bias_startup
   * - Input amplifier A1
     - preamp
     - vcm 0.15 V
     - a1_gain
   * - Offset loop and auxiliary amplifier
     - azloop
     - vcm 0.15 V
     - offset_loop_gain, autozero_loop_stability
   * - Core hold
     - autozero
     - vcm 0.15 V
     - autozero_time
   * - Core hold
     - droop
     - the deck's own levels
     - droop
   * - Comparator
     - comparator
     - the deck's own levels
     - none
   * - T-switch
     - tgate
     - the deck's own levels
     - none
   * - Whole circuit
     - main
     - vcm 0 and 0.3 V
     - main_tt, main_corners

The preamp, azloop and autozero decks run at their own common mode of 0.15 V
and the startup deck at its own 1 µs ramp. Their rows hold at vcm 0 and
0.3 V, and at a 100 µs ramp too, so a crossing shows where a block stands and
does not stand in for those points. The droop row is set at the fast corner
only, but the table holds every crossing to it, since three of them run at
105 °C. The comparator and T-switch have no rows of their own, so their
figures appear with no limit.

Running the crossings
---------------------

From the project's root, run::

    make crossings

The target builds the netlists and the sequencer, then runs ``signoff sim``
twice on benches/crossings.toml with two runs at a time. The first run covers
the block benches at the five crossings and the second covers main at both
common-mode ends. Each writes its runs under build/crossings and its output
to a log there. A table script then reads both logs and prints every figure
at every crossing beside its limit, followed by one line for each run that
failed or is missing, each figure that could not be read, and each figure
that misses its limit. It also writes the table to build/crossings/table.rst.
The target fails when any of those lines is printed, so a failed run or an
unreadable figure is never taken as met.

The limits come from the project's configuration and the locked limits it
includes, including the project's own row offset_loop_gain. Where two rows
judge one figure, the tightest bounds apply.

The crossings configuration lies outside signoff/, so the sign-off run in CI
does not pick it up. It holds no rows and includes no limits file, so it sets
the kind, the kit and the corners itself. Its benches, ``[library]`` and
``[spice]`` are the same as in signoff/kiezo.toml, and a unit test keeps them
equal. The 45 runs took 3 min 21 s of wall time and 6 min 23 s of CPU time
on two cores.

Results
-------

Every figure below comes from one run of ``make crossings`` on the schematic
netlists on 22 December 2026, on commit 242b120 with uncommitted changes to
the input amplifier's schematic. A later run can move the figures that
depend on A1 a little. A cell that misses its limit carries the word over or
under. A range appears where a deck prints a figure twice.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Limit
     - slow_hot
     - fast_low
     - fast_cold
     - slow_fast_rc
     - fast_slow_rc
   * - ``startup.settle_us``
     - deck default
     - at most 10 us
     - 1.61
     - 1.07
     - 0.87
     - 1.51
     - 0.97
   * - ``startup.unit_ua``
     - deck default
     - none
     - 1.204
     - 2.3882
     - 1.3005
     - 1.1071
     - 1.3757
   * - ``preamp.a1_db``
     - deck default
     - at least 40 dB
     - 70.011
     - 63.317
     - 65.71
     - 72.259
     - 60.63
   * - ``preamp.unity_hz``
     - deck default
     - none
     - 4.6059e+07
     - 6.1419e+07
     - 7.0892e+07
     - 6.7461e+07
     - 3.6384e+07
   * - ``azloop.loop_db``
     - deck default
     - at least 32 dB
     - 42.325
     - 35.153
     - 36.871
     - 45.258
     - 31.72 under
   * - ``azloop.pm_deg``
     - deck default
     - at least 60 deg
     - 90.057
     - 89.833
     - 90.48
     - 89.82
     - 90.743
   * - ``azloop.crossover_khz``
     - deck default
     - none
     - 226.59
     - 453.56
     - 350.92
     - 346.44
     - 214.36
   * - ``autozero.settle_us``
     - deck default
     - at most 5 us
     - 3.0097
     - 1.3243
     - 1.8272
     - 1.8427
     - 2.8287
   * - ``autozero.step_mv``
     - deck default
     - none
     - 113.42
     - 113.44
     - 122.01
     - 110.58
     - 135.59
   * - ``droop.held_uv``
     - deck default
     - at most 150 uV
     - 5.37
     - 9.73
     - 11.953
     - 12.073
     - 7.277
   * - ``droop.gm1_over_gm2``
     - deck default
     - none
     - 23.836
     - 24.77
     - 26.187
     - 22.861
     - 26.933
   * - ``comparator.hyst_up_mv``
     - deck default
     - none
     - 11.506
     - 7.3322
     - 10.409
     - 10.885
     - 7.3608
   * - ``comparator.hyst_dn_mv``
     - deck default
     - none
     - -11.484
     - -7.2525
     - -10.477
     - -10.896
     - -7.2871
   * - ``comparator.delay_ns``
     - deck default
     - none
     - 129.51
     - 106.01
     - 93.99
     - 97.99
     - 112.09
   * - ``comparator.idd_ua``
     - deck default
     - none
     - 5.5166
     - 5.6723
     - 5.6265
     - 5.4337
     - 5.7484
   * - ``comparator.reset_ok``
     - deck default
     - none
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``tgate.ron_ohm``
     - deck default
     - none
     - 6285.6
     - 3839.3
     - 1936.9
     - 6923.3
     - 2235.4
   * - ``tgate.leak_pa``
     - deck default
     - none
     - 7.4781
     - 11.597
     - 0.81875
     - 0.034375
     - 12.847
   * - ``tgate.droop_uv_64us``
     - deck default
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``main.trip_mv``
     - vcm 0
     - 24.5 to 25.5 mV
     - 25.12
     - 25.066
     - 25.064
     - 25.087
     - 25.086
   * - ``main.ready_us``
     - vcm 0
     - none
     - 25.009
     - 25.009
     - 25.008
     - 25.009
     - 25.008
   * - ``main.trip_mv``
     - vcm 0.3
     - 24.5 to 25.5 mV
     - 25.119
     - 25.067
     - 25.063
     - 25.086
     - 25.086
   * - ``main.ready_us``
     - vcm 0.3
     - none
     - 25.009
     - 25.009
     - 25.008
     - 25.009
     - 25.008

Every run finished and every measure found its value, so no block stopped
working at any crossing. The whole circuit tripped at 25.063 mV to 25.12 mV
everywhere.

One figure misses its limit. The offset loop's DC gain (``azloop.loop_db``,
row offset_loop_gain) is 31.72 dB at fast_slow_rc against at least 32 dB, at
the azloop deck's common mode of 0.15 V. fast_low, with the same transistors
and temperature but fast resistors and capacitors at 1.08 V, gives
35.153 dB. A1's own gain is also lowest at fast_slow_rc, 60.63 dB against at
least 40 dB. Every other figure with a limit meets it at every crossing.

At slow_fast_rc the azloop deck's operating point fails gmin and source
stepping and comes from ngspice's transient fallback, which the Design
failures document also reports for this deck (section "Open: CMFB phase
margin in blanking"). The loop figures at that crossing rest on that point.

The figures without a limit spread widely. The bias unit current runs from
1.1071 µA at slow_fast_rc to 2.3882 µA at fast_low, the comparator's
hysteresis from 7.25 mV to 11.51 mV, and the T-switch on-resistance from
1.94 kΩ to 6.92 kΩ.
