kiezo datasheet
===============

kiezo is an auto-zeroed over-current comparator for the low-side current sense
of a core-rail power stage. It raises TRIP when SNS rises 25 mV above the zero
of the sense resistor, which you present on REF, and it holds that threshold
within ±0.5 mV without trim from 1.08 V to 1.32 V and from 0 °C to 105 °C,
with the input common mode anywhere from 0 V to 0.3 V. It is built from
sg13_lv transistors on IHP SG13G2, and a small sequencer on the kit's standard
cells runs it from a 2 MHz clock.

The input offset is cancelled by closed-loop offset storage. Once every refresh
period both inputs of the input amplifier A1 are connected to REF, and an
auxiliary amplifier A2, whose gates sit on two 2 pF hold capacitors, injects
current into A1's folded nodes until A1's output is nulled. When the loop opens
the capacitors keep the correction, and A1 compares SNS with REF again. The
hold capacitors sit in the auxiliary loop and not in the signal path, so any
error on them reaches the input divided by gm1/gm2 (7.7 to 9.3 over the
corners in the droop runs of ``make datasheet`` on the extracted core). An internal
comparator with ±10 mV hysteresis follows A1, and its decision is held on
small capacitors while A1 samples, so TRIP keeps its state through the refresh.

Block diagram
-------------

.. code-block:: text

                    S2                                   S3
   SNS --10k--+---/ --+                       OUTP --/ --+-- CIP  +--------------+  COMP  +------+
              |       +-- INP +-----------+              |  cc    |  comparator  |------->| AND2 |--> TRIP
   REF --10k--+---/ --+       |  input    |  OUTN --/ --+-- CIN   |  +-10 mV hys |        +------+
              |   S2B         |  amp A1   |      |  |             +--------------+  READY --^
              +---/ ----- INN |  (FC+CMFB)|      |  |      S1 (T-switch)
               dummy, on      +--FP--FN---+      +--+---/ ---- HOLDP --||-- VDDA   2 pF cmim
                                 ^   ^              +---/ ---- HOLDN --||-- VDDA   2 pF cmim
                                 |   |                           |  |
                              +--+---+--------------+            |  |
                              |  aux amp A2         |<-----------+--+
                              +---------------------+
   bias: beta multiplier with start-up, feeds every block and VCMO
   sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY

The two 10 kΩ resistors belong to your sense network and are not part of
kiezo. Every figure in this datasheet was simulated with them in place.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - A1
     - fully differential folded cascode, PMOS input pair, NMOS cascodes
       regulated so that the folded nodes sit at half an NMOS diode voltage,
       common-mode feedback to VCMO (0.35 V)
   * - output clamp
     - diode pair between OUTP and OUTN, switched off while S1 samples, which
       limits A1's clipped swing so that comparison starts near balance
   * - A2
     - degenerated PMOS pair, drains on A1's folded nodes FP and FN, gates on
       the hold capacitors
   * - S1
     - T-switches that close the offset loop, with their middle node held at
       VCMO while open to keep leakage off the hold capacitors
   * - S2
     - input select, with an always-on dummy in the REF leg
   * - S3
     - connects A1 to the comparator, whose inputs hold the last decision on
       100 fF while S3 is open
   * - comparator
     - PMOS pair, common-source gain stage, ±10 mV hysteresis, reset input
   * - bias
     - NMOS beta multiplier with start-up, mirrors for every block
   * - sequencer
     - synchronous phase counter on the kit's standard cells, on VDDD

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - VDDD, VSSD
     - supply
     - logic and switch-driver supply, same range
   * - SNS
     - input
     - sense node, common mode 0 V to 0.3 V
   * - REF
     - input
     - threshold node, 25 mV above the zero of SNS
   * - CLK
     - input
     - 2 MHz clock
   * - RST_N
     - input
     - asynchronous reset, active low
   * - REFRESH[1:0]
     - input
     - refresh period (see Refresh period)
   * - TRIP
     - output
     - high while SNS is above REF (with hysteresis), held during sampling,
       low while RST_N is low and until READY rises
   * - BLANK
     - output
     - high while the comparator is disconnected for sampling
   * - READY
     - output
     - high from the first reconnection of the comparator after reset plus
       four cycles, until the next reset

TRIP, BLANK and READY are driven by kit standard cells on VDDD.

Refresh sequence
----------------

The sequencer counts CLK cycles within the refresh period, 128 cycles at the
default 64 µs. S3 connects the internal comparator to A1, S2 selects SNS (low
puts both inputs of A1 on REF), and S1 closes the offset loop.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - S3 opens and the comparator holds its decision on its input
       capacitors. BLANK rises.
   * - 1
     - S2 falls, both inputs of A1 see REF.
   * - 2
     - S1 closes, and the offset is sampled for 10 cycles (5 µs).
   * - 12
     - S1 opens, and the offset is stored.
   * - 13
     - S2 rises, and A1 sees SNS again.
   * - 15
     - S3 closes, so the comparator is reconnected last. BLANK falls.
   * - 19
     - READY rises, in the first refresh after reset only.

For 7.5 µs of every period (cycles 0 to 15) kiezo does not follow SNS, and
TRIP keeps the decision it had when BLANK rose. An over-current that starts
just after BLANK rises is therefore reported up to 7.5 µs plus the
propagation delay later. TRIP passes from the comparator through an AND gate
with READY and has no clocked stage, so outside the blanking its delay is the
analog propagation delay of the Electrical characteristics.

Refresh period
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - REFRESH[1:0]
     - Period
     - Cycles
   * - 00
     - 64 µs
     - 128
   * - 01
     - 32 µs
     - 64
   * - 10
     - 128 µs
     - 256
   * - 11
     - 256 µs
     - 512

REFRESH passes through two flops and is loaded at cycle 0, so a change in
mid-period takes effect at the next period. Every figure in this datasheet is
for the default 64 µs. The longer periods hold the stored offset two and four
times as long, and their droop has not been simulated.

Reset and READY
~~~~~~~~~~~~~~~

While RST_N is low, S1 is closed, S2 is low, S3 is open and the comparator is
held untripped, so the offset loop samples continuously while the bias starts.
TRIP and READY are low. You may release RST_N once VDDA has reached 90% of its
final value. The release is synchronised to CLK, and S1 then stays closed for
40 cycles (20 µs), so that a bias that takes the full 10 µs start-up limit
still leaves a settled sample. The count then goes on from cycle 12. READY
rises at cycle 19 of that first refresh, four cycles after S3 closes, so that
a decision left on the comparator's capacitors from before the reset never
reaches TRIP. Ignore TRIP until READY is high.

Connecting kiezo
----------------

Connect SNS to the hot end of the low-side sense resistor and REF to a
reference 25 mV above the resistor's zero, each through 10 kΩ. Both inputs
must stay within 0 V to 0.3 V. The characterization drives both from one bench
reference, so that REF tracks the resistor's zero as the common mode moves.

Feed VDDA and VDDD from 1.08 V to 1.32 V. They may come up together. The
whole-circuit runs ramp both from zero in 1 µs, and the bias start-up row
also covers a 100 µs ramp. Drive CLK at 2 MHz. The
characterization uses 5 ns edges from a 50 Ω source, and the same 50 Ω on
RST_N and REFRESH[1:0]. TRIP was loaded with 20 fF.

Electrical characteristics
--------------------------

The corners are the specification's:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 0 °C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 105 °C
     - bcs

Each row below is a row of the sign-off configuration. Its view says what was
simulated. For the extracted core, kiezo_core (A1, A2, S1 and the hold
capacitors) comes from its capacitance-only extraction while the other analog
blocks are schematics and the sequencer runs as RTL. The supply row adds the
analog part with the RTL sequencer and the routed sequencer alone as kit
cells, run side by side over the same refresh. It runs at tt only, and
Supply current below gives slow and fast. The azloop, cmfb and booster rows build A1 and A2 from their
schematics, because they open a loop inside them. A row with no figure is
still open, and the text under the table names it.

.. include:: datasheet_table.rst

The propagation delay is specified at 5 mV overdrive. At smaller overdrive it
is longer (see Propagation delay against overdrive).

Supply current
~~~~~~~~~~~~~~

The supply current is the mean of VDDA plus VDDD over one whole 64 µs
refresh, from the first opening of S1 after reset. The analog part runs with
the sequencer's RTL, and the routed sequencer runs alone as kit cells with
its wire loads, over the same refresh. The supply_current row holds it at tt.
Its sequencer deck takes 14 to 16 minutes of one core at each corner, so CI
leaves out slow and fast, and ``make supply-corners`` runs all three corners
with the same bench. On commit fc43206 it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog part
     - Sequencer
     - Total
   * - tt
     - 33.63 µA
     - 1.57 µA
     - 35.19 µA
   * - slow
     - 24.52 µA
     - 1.35 µA
     - 25.87 µA
   * - fast
     - 52.95 µA
     - 3.96 µA
     - 56.92 µA

The limit is 60 µA at every corner. The figure is the extracted core with
the other analog blocks as schematics, plus the routed sequencer.

The table below splits the tt figure by block against the design budget of
the specification's sum. On the extracted core A1 and A2 share one VDDA net,
so ``make supply-split`` (``signoff sim signoff/kiezo.toml supplysplit
--corner tt`` on commit fc43206) runs a third deck beside the supply bench's
two. That deck builds kiezo_analog on the schematic core and feeds each
block's supply pin through its own 0 V source. The blocks of the split deck
sum to 33.624 µA, and the supply bench's analog deck on the extracted core
gives 33.625 µA in the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Budget
     - View
     - Run
   * - A1, input amplifier
     - 19.52 µA
     - 16 µA
     - schematic
     - supply-split, split deck
   * - A2, auxiliary amplifier
     - 4.09 µA
     - 4 µA
     - schematic
     - supply-split, split deck
   * - comparator
     - 6.07 µA
     - 6 µA
     - schematic
     - supply-split, split deck
   * - bias
     - 3.95 µA
     - 3 µA
     - schematic
     - supply-split, split deck
   * - switch drivers and the TRIP AND2, on VDDD
     - 0.002 µA
     - 1 µA for all logic
     - kit cells
     - supply-split, split deck
   * - sequencer, on VDDD
     - 1.57 µA
     - (with the drivers)
     - routed kit cells with wire loads
     - supply-split, sequencer deck
   * - S1, S2, S3 and the hold and decision capacitors
     - 0.002 µA
     - none
     - schematic
     - supply-split, split deck
   * - sum
     - 35.19 µA
     - 30 µA
     -
     - supply-split
   * - total, extracted core
     - 35.19 µA
     - 60 µA (limit)
     - extracted core, schematic blocks and the routed sequencer
     - supply-split, analog and sequencer decks

A1 is 3.5 µA over its budget and the bias 0.95 µA over its own, and the
sequencer takes 1.57 µA against the 1 µA of all logic. A2 and the comparator
are 2% and 1% over theirs. The sum is 5.2 µA over the 30 µA budget and well
inside the 60 µA limit. The switches and capacitors draw only leakage over
the refresh.

Typical performance curves
--------------------------

The curves are drawn by ``make datasheet`` (scripts/datasheet_plots.py) from
the runs' own output. The footnote of each figure names its source. Figures
1 and 5 come from the same signoff run as the table above. Figures 2, 3 and 4
come from nominal sweeps without mismatch that ``make datasheet`` runs with
``signoff sim`` into build/datasheet, on the extracted core. Figures 2, 3
and 4 come from ``make datasheet`` on commit b199db8. Figures 1 and 5 and the
table were drawn again by the same scripts from the CI run of commit f75fb48,
whose circuit in those benches is that of b199db8 (its changes touch the
model, the schematics' wire loads and the benches), so the sweeps were not
repeated.

Trip error over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/trip_error_samples.png

   Figure 1. Rising trip error at the end of a 64 µs refresh for each
   fixed-seed mismatch sample, at each corner and both ends of the common
   mode (trip_error rows, extracted core). The bar is the mean, and the dashed
   lines are the ±500 µV limit.

The spread comes from the residual of the offset loop, the injection mismatch
of S1 and the droop, each divided by gm1/gm2. No trim is applied.

Trip point against common mode and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/trip_point.png

   Figure 2. Nominal rising trip point against the input common mode at each
   corner (left), and against temperature at the typical process and 1.2 V
   with vcm 0 V (right). Trip bench, ``--samples 0``, ``--at vcm`` and
   ``--at temp``, extracted core.

The trip bench reads two slow ramps in two refreshes and extrapolates to zero
slope of A1's output (Static trip check). In the sweeps of ``make datasheet``
on commit b199db8 (extracted core, no mismatch) the trip point lies between
25.003 mV and 25.017 mV at every corner and common-mode point. At tt it lies
between 25.003 mV and 25.006 mV from 0 °C to 80 °C and at 25.009 mV at
105 °C. At fast the zero-slope reading runs about 10 µV above a static search
of the trip point (README, "Results").

Propagation delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/delay_overdrive.png

   Figure 3. Delay from an SNS step during comparison to TRIP, with SNS
   stepping from 5 mV below the threshold to the overdrive above it, vcm 0 V
   (delay bench, ``--at overdrive``, extracted core). The 1 µs limit applies
   at 5 mV.

In the same sweeps the delay at 5 mV is 0.289 µs at tt, 0.385 µs at slow and
0.225 µs at fast. At 1 mV it is 1.01 µs at tt and 1.46 µs at slow, over the
1 µs that the specification sets at 5 mV, and 0.70 µs at fast. At 2 mV it
stays below 0.83 µs. Allow for this when you choose the sense resistor.

Held offset during the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/droop_hold.png

   Figure 4. Change of the stored offset over a 64 µs hold, referred to the
   input as the change of HOLDP−HOLDN divided by gm1/gm2, which the same run
   measures from a 5 mV sample step. Time starts 0.5 µs after S1 opens (droop
   bench, extracted core).

The droop bench holds A1 saturated, as it is while SNS sits far from REF,
because that puts the largest voltage across the open S1 switches. In the
droop runs of ``make datasheet`` (extracted core) the stored offset changes
by 9.1 µV at tt, 6.6 µV at slow and 22.2 µV at fast over the hold, counting
the steps when the bench switches S2 and S3 in its first microseconds.

Model trip error over many refreshes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/model_refresh_errors.png

   Figure 5. Histogram of the rising trip error over many refreshes from the
   real-number model, with noise, at each corner (model bench, model with
   parameters from the extracted core). The dotted lines mark the ±250 µV
   stretch goal and the dashed lines the ±500 µV limit.

Each refresh stores a new offset, so the histogram shows the spread that
noise adds from one refresh to the next on top of the offset of one die. The
model keeps 5 mV in series with A1's positive input in these runs, the same
offset that its comparison with the transistors uses, so the centre of each
histogram carries the offset loop's residual of those 5 mV. In the CI run of
commit f75fb48 the mean was −9.9 µV at tt, −8.6 µV at slow and −20.0 µV at
fast, the spread 43.5 µV, 39.6 µV and 60.9 µV, and the largest error
147.0 µV, 132.8 µV and 211.7 µV, within the stretch goal of ±250 µV at every
corner. On 200 slow crossings at 10 µV/µs the model counted 0.13 extra TRIP
edges per crossing at fast, at most 2 in one crossing, and none at tt and
slow, so the first rising edge of TRIP is the one that counts.

The same runs compare the model with the extracted transistors on the trip
deck with no noise, at two series offsets. With +5 mV the transistors
tripped at −7.3 µV, −5.0 µV and −16.0 µV from 25 mV at tt, slow and fast, and
the model at −12.3 µV, −10.6 µV and −26.3 µV. With −8 mV, at which the model
takes no parameter, the transistors tripped at +22.1 µV, +22.3 µV and
+60.5 µV and the model at +20.1 µV, +18.4 µV and +53.8 µV. Both are within
the 50 µV that the model_agreement and model_agreement_offset rows allow.

Noise
~~~~~

ngspice has no periodic noise analysis, and its devices are silent in a
transient run, so no transistor-level figure in this datasheet contains noise.
The model's noise is an estimate from .noise runs of the core, from 2.5 kHz,
the refresh rate, up to 1 GHz, because the auto-zero removes slower noise. The
noise that each sample stores is the hold difference's noise in the sampling
phase times gm2/gm1, and the noise during comparison is A1's output noise in
the comparison phase divided by A1's gain. Both are input-referred and include
the two 10 kΩ source resistors.

.. list-table:: Noise estimates, CI run of commit f75fb48 (model bench, extracted core)
   :header-rows: 1

   * - Corner
     - Stored at each sample (rms)
     - During comparison (rms)
   * - tt
     - 43.5 µV
     - 7.5 µV
   * - slow
     - 39.7 µV
     - 5.3 µV
   * - fast
     - 57.9 µV
     - 20.0 µV

The model draws the stored noise once as S1 opens and passes the comparison
noise through A1's own pole, from a fixed seed. Figure 5 and the model rows of
the table are the only figures that include noise.

Multiple TRIP edges
~~~~~~~~~~~~~~~~~~~

During comparison A1's noise referred to its input (5 µV to 20 µV rms) can
exceed the comparator's hysteresis referred to the same point (±10 mV
divided by A1's gain, about ±1 µV at tt and ±8 µV at fast), so while SNS
crosses REF slowly TRIP can toggle more than once. The first rising TRIP edge
of a crossing is the one that counts, and the trip figures of this datasheet
are those of the first edge. If your system acts on TRIP, latch the first
rising edge, or filter it. The model bench counts the rising edges of each
crossing. At its ramp of 200 µV/µs none of the 3,000 crossings gave a second
edge. On 200 slow crossings at 10 µV/µs at each corner it counted no extra
edge at tt and slow and 0.13 extra edges per crossing at fast (at most 2),
where A1's pole is fastest and its noise largest (CI run of commit f75fb48,
model with noise).

Area and layout
---------------

.. figure:: kiezo_core_layout.png
   :width: 60%

   kiezo_core as drawn (Core layout), written by ``make layout-png``.

kiezo_core holds A1, A2, the S1 T-switches, the output clamp, the two 2 pF
hold capacitors and A1's compensation capacitors around a common-centroid
input pair. It is 81.2 µm by 132.75 µm (Core layout), and its bounding box is
the core_area row of the table. In the CI run of commit f75fb48 it passed the
kit's DRC and LVS (signoff/kiezo_core.toml). The bias, the comparator, the S2 and S3 switches
and the sequencer are not yet placed in a drawn top level, so the area of the
whole IP is not known.
