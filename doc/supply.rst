Supply current
==============

The supply bench (``supply``, benches/supply.py) runs two decks side by side
and adds their mean currents over the same 64 µs refresh. Each deck takes its
window from its own first opening of S1 after reset, and each fails unless S1
opens again exactly 64 µs later. Every figure is from transistors, none from
Liberty.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - supplies counted
   * - analog (benches/supply_analog.sp)
     - kiezo_analog (the extracted core, the other analog blocks as
       schematics) with the sequencer's RTL in d_cosim, as in the other
       whole-circuit decks
     - VDDA, and the VDDD of the switch drivers, the comparator's reset
       drivers and the AND2
   * - logic (benches/supply_logic.sp)
     - the 125 routed kit cells of the sequencer alone, each routed net with
       its capacitance from the flow's SPEF, the inputs behind kit buffers on
       a supply of their own and the outputs loaded as kiezo_analog loads
       them
     - the sequencer's own VDDD

Working circuit
---------------

A maximum alone would pass a bias that never started. The analog deck fails
unless the bias unit current stays within ±35% of its typical value at that
corner through the refresh (0.77, 1.04 and 1.63 µA at slow, tt and fast, from
the startup bench), A1's output common mode is within 100 mV of VCMO at the
end of the refresh, and TRIP rises within 1 µs when SNS steps above the
threshold after it. A hand run of the analog deck at tt on a copy whose bias
resistor was cut off (tests/cases/bias_dead.patch, a deliberate test bug that
no row lists) drew only 3.92 µA from VDDA, which alone would pass the 60 µA,
but read a unit current of 0.11 µA and an output common mode 662 mV from
VCMO, and TRIP never rose. ``signoff sim signoff/kiezo.toml supply --corner
tt`` on that copy failed the bench, and the row was left without a figure.

Solver settings
---------------

The logic deck needs gear integration, KLU, a 1 TΩ shunt on every node and an
operating point under reset. Under trapezoidal integration it stopped with
"timestep too small" at one corner or another (Design failures, "Supply deck
split into the analog part and the sequencer"). Gear reads the sequencer's
current 5.0%, 2.9% and 7.4% lower than trapezoidal integration at tt, slow and
fast, and the step-halving check does not cover that difference. Halving the
largest step moved the analog current by less than 0.01% at tt and fast and
the sequencer's by 2.5% at tt and 0.2% at fast, in hand runs of the two decks
on commit 3c27ba8.

Whole deck
----------

The whole deck, with the routed cells inside the whole circuit, is kept as
``make supply-whole``, and no row uses it. It gave 35.28 µA at tt and
57.23 µA at fast in the CI run of commit 432993f and stops at slow. The split
read 0.3% and 0.5% less.

Bias spread
-----------

The bias resistor is rppd, so the unit current spreads 2.1 times over the
corners. With the former rhigh resistor the whole deck gave 87.86 µA at fast
in a ``signoff sim`` run (Design failures, "Supply deck over a whole
refresh"), and the main deck's mean VDDA current between 10 µs and 74 µs was
70.2 µA at fast (design review, R17).
