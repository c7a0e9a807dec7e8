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
equal. The 45 runs took 4 min 42 s of wall time on two cores, with the
drawn core extracted.

Results
-------

Every figure below comes from one run of ``make crossings`` on commit 586a8fb.
Benches that hold kiezo_core (startup, preamp, autozero, droop and main)
simulate its extracted layout, and the other blocks are schematics. The azloop
deck builds A1 and A2 from their schematics. A range appears where a deck
prints a figure twice.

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
     - 1.05
     - 0.85
     - 1.49
     - 0.95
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
     - 71.105
     - 63.543
     - 74.329
     - 76.034
     - 61.267
   * - ``preamp.unity_hz``
     - deck default
     - none
     - 3.4539e+07
     - 4.8113e+07
     - 5.4376e+07
     - 5.0185e+07
     - 2.7977e+07
   * - ``azloop.loop_db``
     - deck default
     - at least 32 dB
     - 43.696
     - 36.02
     - 45.766
     - 49.214
     - 32.428
   * - ``azloop.pm_deg``
     - deck default
     - at least 60 deg
     - 89.865
     - 89.52
     - 89.939
     - 89.477
     - 90.628
   * - ``azloop.crossover_khz``
     - deck default
     - none
     - 222.15
     - 470.98
     - 342.53
     - 354.3
     - 209.11
   * - ``autozero.settle_us``
     - deck default
     - at most 5 us
     - 2.5514
     - 1.1225
     - 1.9346
     - 1.677
     - 2.6198
   * - ``autozero.step_mv``
     - deck default
     - none
     - 118.29
     - 114.81
     - 136.3
     - 114.05
     - 135.42
   * - ``droop.held_uv``
     - deck default
     - at most 150 uV
     - 10.357
     - 15.595
     - 16.947
     - 15.782
     - 12.453
   * - ``droop.gm1_over_gm2``
     - deck default
     - none
     - 23.56
     - 22.635
     - 27.025
     - 22.684
     - 26.902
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
     - 25.168
     - 25.083
     - 25.106
     - 25.126
     - 25.121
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
     - 25.167
     - 25.085
     - 25.104
     - 25.123
     - 25.122
   * - ``main.ready_us``
     - vcm 0.3
     - none
     - 25.009
     - 25.009
     - 25.008
     - 25.009
     - 25.008

Every run finished, every measure found its value, and every figure with a
limit meets it at every crossing. The whole circuit tripped at 25.083 mV to
25.168 mV everywhere.

The closest figure is the offset loop's DC gain (``azloop.loop_db``, row
offset_loop_gain), 32.43 dB at fast_slow_rc against at least 32 dB, at the
azloop deck's common mode of 0.15 V. The same crossing gives A1's lowest gain,
61.27 dB. An earlier run, before A1's common-mode loop was compensated and
before the azloop deck found its operating point by Newton, gave 31.72 dB
there.

The figures without a limit spread widely. The bias unit current runs from
1.1071 µA at slow_fast_rc to 2.3882 µA at fast_low, the comparator's
hysteresis from 7.25 mV to 11.51 mV, and the T-switch on-resistance from
1.94 kΩ to 6.92 kΩ.
