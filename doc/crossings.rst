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
equal. The 45 runs took 4 min 13 s of wall time on two cores, with the
drawn core extracted.

Results
-------

Every figure below comes from one run of ``make crossings`` on commit 27bbf8c,
with A1's booster capacitors and the rppd bias resistor. Benches that hold
kiezo_core (startup, preamp, autozero, droop and main) simulate its extracted
layout, and the other blocks are schematics. The azloop deck builds A1 and A2
from their schematics. A range appears where a deck prints a figure twice.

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
     - 0.85
     - 1.57
     - 0.97
   * - ``startup.unit_ua``
     - deck default
     - none
     - 1.117
     - 1.508
     - 1.1424
     - 0.9723
     - 1.2762
   * - ``preamp.a1_db``
     - deck default
     - at least 40 dB
     - 70.858 to 70.859
     - 58.915
     - 79.359
     - 81.883
     - 55.192
   * - ``preamp.unity_hz``
     - deck default
     - none
     - 3.0801e+07
     - 3.6024e+07
     - 4.5925e+07
     - 4.4114e+07
     - 3.0821e+07
   * - ``azloop.loop_db``
     - deck default
     - at least 32 dB
     - 56.353
     - 50.167
     - 64.047
     - 66.2
     - 42.629
   * - ``azloop.pm_deg``
     - deck default
     - at least 60 deg
     - 88.372
     - 87.195
     - 88.613
     - 87.084
     - 88.848
   * - ``azloop.crossover_khz``
     - deck default
     - none
     - 659.26
     - 1198.3
     - 1043.4
     - 1011
     - 669.59
   * - ``autozero.settle_us``
     - deck default
     - at most 5 us
     - 0.7315
     - 0.3305
     - 0.5659
     - 0.3481
     - 0.875
   * - ``autozero.step_mv``
     - deck default
     - none
     - 38.902
     - 33.569
     - 41.345
     - 36.781
     - 42.934
   * - ``droop.held_uv``
     - deck default
     - at most 150 uV
     - 10.891
     - 21.834
     - 12.481
     - 10.273
     - 16.192
   * - ``droop.gm1_over_gm2``
     - deck default
     - none
     - 7.805
     - 6.71
     - 8.245
     - 7.379
     - 8.572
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
     - 25.138
     - 25.068
     - 25.12
     - 25.167
     - 25.068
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
     - 25.136
     - 25.067
     - 25.118
     - 25.167
     - 25.067
   * - ``main.ready_us``
     - vcm 0.3
     - none
     - 25.009
     - 25.009
     - 25.008
     - 25.009
     - 25.008

Every run finished, every measure found its value, and every figure with a
limit meets it at every crossing. The whole circuit tripped at 25.067 mV to
25.167 mV everywhere.

The closest figures are the offset loop's DC gain (``azloop.loop_db``, row
offset_loop_gain), 42.63 dB at fast_slow_rc against at least 32 dB, and A1's
gain at the same crossing, 55.19 dB against at least 40 dB. Both sit at the
deck's common mode of 0.15 V. The auto-zero time is at most 0.88 µs and the
droop at most 21.8 µV.

The figures without a limit spread less than before the rppd bias. The bias
unit current runs from 0.97 µA at slow_fast_rc to 1.51 µA at fast_low, the
comparator's hysteresis from 7.25 mV to 11.51 mV, and the T-switch
on-resistance from 1.94 kΩ to 6.92 kΩ.
