Static trip check
=================

kiezo raises TRIP when SNS rises past REF plus the offset that is left after
auto-zero. The whole-circuit benches set REF 25 mV above the zero of SNS, so
the trip point reads as 25 mV plus that offset. The trip bench reads the
rising trip point from two slow ramps of SNS, one in each of two refreshes,
and extrapolates the two edges to zero slope of A1's differential output
(Design failures, "Trip bench gave no figure"). That extrapolation rests on a
single-pole picture of A1. The static check tests it once, outside CI, against
a search that holds SNS still.

Method
------

The tripcheck bench holds SNS at one level above the zero from power-up,
through reset, the 40-cycle first offset sample and the comparison, to the end
of the first 64 µs refresh at 81 µs. It reads TRIP 20 ns before BLANK rises
there, ahead of S3 opening. TRIP above 70% of VDDD counts as tripped and below
30% as untripped. Anything in between stops the search, since a run that has
not decided has no place in a bisection.

The search starts from a bracket of 24.5 mV to 26.0 mV and first checks that
the low end stays untripped and the high end trips. Each round then runs two
levels at once, a third and two thirds of the way up the bracket, and keeps
the part between the highest untripped and the lowest tripped level. The
number of rounds is fixed by the bracket and the 10 µV resolution, so five
rounds leave a bracket of 6.2 µV, whose middle is the static trip point. Each
level is one ngspice process on one thread, and a search uses two cores.

The search stops with an error, and prints no figure, when the bracket does
not hold, when a run exits with an error or logs one, when a measure fails,
when SNS did not stand at the level that was set, when READY had not risen
before the reading, or when a higher level stays untripped while a lower one
trips.

Running the check
-----------------

.. code-block:: sh

   make trip-check

The target first runs the tripcheck bench at tt and slow, at vcm 0 and 0.3 V,
one search at a time, into build/run/tripcheck/static. It then runs the trip
bench at the same corners and points with ``--samples 0``, so that both are
nominal with no mismatch, into build/run/tripcheck/trip. Last, it prints both
figures side by side with their difference, and it exits with an error when
they differ by more than 50 µV anywhere. A whole check takes 6 to 7.5
minutes on two cores, most of it in the four searches of 12 runs each. Each
search keeps its runs under levels/ in its own run folder, and each run there
keeps its deck, its ngspice log and the reading it handed to the search.

The tripcheck bench is a command bench in the configuration, and no row of the
specification uses it, so ``signoff run`` and CI leave it out.

Results
-------

These figures come from ``make trip-check`` on commit 586a8fb, with the drawn
core extracted and the other blocks as schematics. The difference is the
zero-slope reading minus the static trip point.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm
     - Static search
     - Zero-slope reading
     - Difference
   * - tt
     - 0
     - 25.003 mV
     - 25.006 mV
     - +3.2 µV
   * - tt
     - 0.3 V
     - 25.003 mV
     - 25.005 mV
     - +2.3 µV
   * - slow
     - 0
     - 25.003 mV
     - 25.002 mV
     - −1.6 µV
   * - slow
     - 0.3 V
     - 25.003 mV
     - 25.002 mV
     - −0.8 µV

The two readings agree within 5 µV at every corner and point, which is about
the resolution of the static search. At each of them 25.000 mV left TRIP low
and 25.006 mV tripped it, so the nominal static trip point lies within 6 µV of
REF. The same target on the schematic core, with the same A1, gave
differences of −0.9 µV to +4.0 µV.

An earlier run of the same target, at 18:31 UTC, did not agree. It found the
same static trip point, but zero-slope readings of 25.121 mV and 25.135 mV at
tt and 25.162 mV and 25.184 mV at slow (vcm 0 and 0.3 V), 118 µV to 181 µV
above it. That run differed from the one above in two ways at once. The input
amplifier schematic was an earlier edit, saved at 18:09 UTC, with larger
transistors on the CMFB control node CMC and no load capacitors on OUTP and
OUTN. The trip bench
still read SNS and the slope at each TRIP edge itself, where it now reads them
0.4 µs ahead (Design failures, "Comparator kickback in the trip reading").
The check does not tell which of the two changes closed the gap. Run
``make trip-check`` again after any change to A1 or to the trip bench. It
fails whenever the two readings differ by more than 50 µV.

At fast
-------

The target runs tt and slow only. The static search was also run by hand at
fast, at the worst trip_error sample of the CI run of commit b199db8 (vcm
0.3 V, sample 5), with ``benches/trip_static.py`` given that run's corner
header and cells. It put the trip between 25.0247 mV and 25.0309 mV, against
the zero-slope reading of 25.0395 mV of the same sample, so the zero-slope
reading is 8.6 µV to 14.8 µV high there. That is 3% of the 500 µV limit, and
the error it reports is the larger one, so trip_error errs on the safe side
at that sample.
