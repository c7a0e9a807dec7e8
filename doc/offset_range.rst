Offset range
============

kiezo cancels A1's offset by storing a correction on the hold capacitors,
which A2 turns into a current in A1's folded nodes. The stored difference is
about Vos1·gm1/gm2, so a large Vos1 swings the hold nodes and A1's internal
nodes far from their balanced levels. Past some size A1 leaves its linear
range and the trip error grows faster than the loop gain alone predicts. The
offset_range row holds the trip error at a Vos1 of 8 mV, of either sign, to
the same 0.5 mV as trip_error.

How A1 keeps its range
----------------------

Three choices keep A1 linear while it carries the stored correction.

* A2's degeneration is four 0.5 µm by 11 µm rhigh segments, so gm1/gm2 is
  about 8 (7.1 at fast since the bias resistor became rppd, from a droop
  run made by hand), and 8 mV of Vos1 needs only 60 mV to 75 mV of stored difference,
  which A1 carries as a swing of about ±35 mV on each output.
* The folded nodes FP and FN are held at VFREF by a PMOS pair booster on each
  side. VFREF is half the voltage of a long NMOS diode, so it follows the
  sinks' threshold over process and temperature, and the sinks and cascodes
  keep their headroom at every corner.
* The devices that set most of Vos1 are large. The seven folding sinks a
  side are 3.6 µm by 6 µm units mirrored from their own diode, and the CMFB
  shares are three 3.3 µm by 0.5 µm segments in series, 1.1 times the CMC
  current.

The smaller shares leave the CMFB too little authority to hold a clipped
output down, so a clamp between OUTP and OUTN, switched off while S1 samples,
limits the clipped swing to about 0.3 V and keeps prop_delay short (Design
failures, "Too little CMFB authority slowed the comparison").

The offsetrange bench
---------------------

The offsetrange bench runs the trip bench's deck, with its two ramps of SNS
and its zero-slope reading, twice for each corner and point. A voltage source
is placed in series with A1's positive input inside kiezo_analog, once at
+8 mV and once at −8 mV. The source is added to a copy of the deck that the
bench writes into its run folder, and the product netlist is left as it is.
Both decks run at once, one ngspice process each.

A positive source raises A1's positive input above INP, so the circuit trips
early and its error is negative. The bench prints three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - trip_plus_uv
     - rising trip point minus 25 mV with +8 mV in series
   * - trip_minus_uv
     - rising trip point minus 25 mV with −8 mV in series
   * - offset_range_uv
     - the larger magnitude of the two, judged by the row

The offset_range row runs at tt, slow and fast, at vcm 0 and 0.3 V, with
nominal devices, and its limit is 500 µV. To check another size, set the
series_mv parameter, for example:

.. code-block:: sh

   signoff sim signoff/kiezo.toml offsetrange --corner slow --at series_mv=4

The bench exits with an error and prints no figure when either run fails,
logs an error, or leaves no trip reading that the trip bench's measurement
accepts.

Check against the DC deck
-------------------------

The offset_dc deck finds the same error at DC. It stores the correction with
S1 closed and both inputs on REF, then forces the hold nodes to the stored
voltages, opens S1, selects SNS and servos SNS until A1's differential output
is zero. It prints the SNS minus REF that it needs as residual_uv. Its offset
parameter is a source in series with A1's positive input, signed as in the
offsetrange bench. The DC deck leaves out the switches' charge injection, the
droop over a refresh and the comparator's threshold, so the two can differ
by a few microvolts. They must agree within 20 µV.

The check was run once at slow, the corner with the largest errors, with the
drawn core extracted, the other blocks as schematics and nominal devices. It
was run on the first landing's A1, before the changes above, and checks the
method rather than the present circuit:

.. code-block:: sh

   signoff sim signoff/kiezo.toml offsetrange --corner slow --at vcm=0,0.3 --at series_mv=4,8
   signoff sim signoff/kiezo.toml offset_dc --corner slow --at vcm=0,0.3 --at offset=0.004,-0.004,0.008,-0.008

Both ran on commit c222ac8 with the offsetrange bench added to the working
tree. The difference below is the trip deck's figure minus the DC deck's.

.. list-table::
   :header-rows: 1

   * - vcm
     - Series source
     - Trip deck
     - DC deck
     - Difference
   * - 0
     - +4 mV
     - −31.2 µV
     - −28.5 µV
     - −2.7 µV
   * - 0
     - −4 mV
     - +36.1 µV
     - none (see below)
     - none
   * - 0
     - +8 mV
     - −259.2 µV
     - −252.4 µV
     - −6.8 µV
   * - 0
     - −8 mV
     - +267.1 µV
     - +251.8 µV
     - +15.3 µV
   * - 0.3 V
     - +4 mV
     - −32.7 µV
     - −30.6 µV
     - −2.2 µV
   * - 0.3 V
     - −4 mV
     - +38.3 µV
     - +30.5 µV
     - +7.7 µV
   * - 0.3 V
     - +8 mV
     - −294.9 µV
     - −288.6 µV
     - −6.3 µV
   * - 0.3 V
     - −8 mV
     - +303.4 µV
     - +287.3 µV
     - +16.0 µV

Seven of the eight pairs agree within 20 µV, the largest difference being
+16.0 µV at −8 mV and vcm 0.3 V. The trip deck's error is the larger in
magnitude in every pair. The part of the difference that follows the sign of
the source is about 1.4 µV for each mV of source, and the part that does not
is +3 to +5 µV. The latter is of the order of the trip error that the trip
deck shows with no series source (Static trip check, "Results"). The former
would come from a droop of the stored difference that grows with its size,
which the DC deck leaves out, but this has not been checked further.

From 4 mV to 8 mV the error grows by a factor of seven to nine rather than
two, which is the loss of linearity that the row is there to catch. At slow
and 8 mV the worst error is 303.4 µV, within the 500 µV limit.

The DC deck gave no usable figure at −4 mV and vcm 0. Its hold-and-servo
operating point failed gmin and source stepping, and the transient operating
point that ngspice fell back on printed a residual_uv of 215,683 µV, with
A1's output 2.16 mV from zero. The servo had not closed there, and the log
held no error line, so the figure was printed as if it were valid. That pair
is unchecked. The deck now logs an error, and signoff drops the run, when the
servo ends more than 20 mV from balance or the offset it finds exceeds
50 mV.

The first run of the bench, at tt and vcm 0 on the same tree, gave −174.4 µV
at +8 mV and +186.6 µV at −8 mV.

The same check was repeated on the present circuit, with the same two
commands at slow on commit 2f954ef, whose core is drawn with the 6 µm sinks
and extracted. Every DC run converged this time.

.. list-table::
   :header-rows: 1

   * - vcm
     - Series source
     - Trip deck
     - DC deck
     - Difference
   * - 0
     - +4 mV
     - −3.2 µV
     - −1.8 µV
     - −1.3 µV
   * - 0
     - −4 mV
     - +15.8 µV
     - +1.8 µV
     - +13.9 µV
   * - 0
     - +8 mV
     - −11.8 µV
     - −3.7 µV
     - −8.1 µV
   * - 0
     - −8 mV
     - +25.0 µV
     - +3.8 µV
     - +21.3 µV
   * - 0.3 V
     - +4 mV
     - −3.6 µV
     - −1.8 µV
     - −1.7 µV
   * - 0.3 V
     - −4 mV
     - +14.6 µV
     - +1.8 µV
     - +12.8 µV
   * - 0.3 V
     - +8 mV
     - −12.2 µV
     - −3.7 µV
     - −8.5 µV
   * - 0.3 V
     - −8 mV
     - +24.9 µV
     - +3.7 µV
     - +21.2 µV

Six of the eight pairs agree within 20 µV. The two at −8 mV differ by
21.3 µV and 21.2 µV, which misses the 20 µV by 1.3 µV, so this check is
listed as open in signoff/pending. As on the first landing, the trip deck's
error is the larger in every pair. The part of the difference that follows
the sign of the source is about 1.8 µV per mV, against 1.4 µV per mV before,
and the part that does not is +6 µV, the trip deck's own error with no
series source at slow. The present A1 holds its range so well that the DC
residual is only 0.47 µV per mV of Vos1, so these two effects, which the DC
deck leaves out, now make up most of the trip deck's figure. The DC deck
still serves the long mismatch run, which reads σ(Vos1), the stored
correction and the residual's tail from it, but a DC residual near zero
does not mean a trip error near zero.


Long mismatch run
-----------------

``make mc-tail`` runs the offset_dc deck (store, hold and servo at DC) over
500 fixed-seed mismatch samples at each corner and common-mode end, on the
extracted core and on the schematic side by side, and then each device
group's share of Vos1 over 100 samples at slow, vcm 0.3 V. The figures below
come from one run of ``make mc-tail`` on commit 74f60c9 (31 min 31 s of wall
time on eight cores). The residual is the input that the servo needs to null
A1's output after the hold, so it leaves out the switches' injection and the
droop that the trip deck includes.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm
     - σ(Vos1), extracted
     - σ(Vos1), schematic
     - widest stored correction, extracted / schematic
     - worst residual, extracted / schematic
   * - tt
     - 0
     - 1.112 mV
     - 1.123 mV
     - +32.08 / +30.37 mV
     - −5.7 / −8.8 µV
   * - tt
     - 0.3 V
     - 1.104 mV
     - 1.115 mV
     - +31.48 / +29.97 mV
     - −6.7 / −10.0 µV
   * - slow
     - 0
     - 1.215 mV
     - 1.229 mV
     - +32.42 / +31.08 mV
     - −2.0 / −2.1 µV
   * - slow
     - 0.3 V
     - 1.213 mV
     - 1.227 mV
     - +31.68 / +30.55 mV
     - −1.9 / −2.2 µV
   * - fast
     - 0
     - 1.029 mV
     - 1.028 mV
     - +33.36 / +28.23 mV
     - +40.1 / −72.0 µV
   * - fast
     - 0.3 V
     - 1.009 mV
     - 1.010 mV
     - +32.63 / +27.91 mV
     - +45.1 / −79.8 µV

No sample's residual exceeded 100 µV. The two views give the same σ(Vos1)
within 1.2%, so the extraction does not narrow the spread. The largest
\|Vos1\| of any run is 4.18 mV (slow, extracted core), about half the ±8 mV
that offset_range holds, and 8 mV is 6.6 σ at slow. At fast the residual no
longer scales with Vos1 alone. The schematic's sample 20, with a Vos1 of
2.6 mV, needs −80 µV, because its mismatch lowers A1's gain while it
samples.

With one device group mismatched at a time (schematic, slow, vcm 0.3 V, 100
samples), the CMFB shares set 45% of the variance of Vos1 (σ 0.79 mV), the
folding sinks 31% (0.65 mV), the PMOS loads 9% (0.36 mV), the input pair 8%
(0.32 mV), the boosters 3% and A2 4%. The group variances add up to 1.15
times the variance with every device mismatched (σ 1.174 against 1.097 mV),
so the groups' effects partly cancel.

These runs predate the rppd bias resistor and A1's booster capacitors, and
were not repeated on the present circuit.
