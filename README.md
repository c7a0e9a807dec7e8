# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C, with the input common mode from 0 V to 0.3 V. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path. The datasheet (doc/datasheet.rst) gives the pins, the refresh sequence and how to connect the IP.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

The figures below come from one run of `bash .ci/run` with an empty HOME on a clean clone of commit f75fb48, which took 21 min 53 s on eight cores. It ended SIGNOFF PASS for signoff/kiezo_core.toml and SIGNOFF OPEN for signoff/kiezo.toml, where all 25 rows were met and three of the four planted faults were caught. The fault left open is on the pending list (Open items). A second clean-clone run on commit eca2ed1, after a change to the start-up bench's handling of a bias that has not settled, gave the same values in every row in 25 min 42 s.

kiezo_core (A1, A2, S1 and the hold capacitors) is drawn, and every bench that holds it simulates its capacitance-only extraction. The bias, comparator, output switches and sequencer stay schematics in those benches. The azloop, cmfb and booster benches build A1 and A2 from their schematics, whose wire loads are taken from the core's extraction, so that they can open a loop. The model rows come from the real-number model with its parameters taken from block runs on the extracted core at the same corner. A range is the spread over the runs of a row, and the worst value is the one held to the limit.

| row | figure | limit | view |
|---|---|---|---|
| main_tt | 25.144 mV | 24.5 to 25.5 mV | extracted core |
| main_corners | 25.143 to 25.144 mV at tt, 25.197 mV at slow, 25.065 to 25.066 mV at fast (vcm 0 and 0.3 V) | 24.5 to 25.5 mV | extracted core |
| trip_error | −4.7 to +39.5 µV over 180 runs (30 mismatch samples at each corner and common-mode end) | ±500 µV | extracted core |
| autozero_time | 0.73 to 0.76 µs at tt, 1.05 to 1.06 µs at slow, 0.32 to 0.34 µs at fast | at most 5 µs | extracted core |
| prop_delay | 0.289 µs at tt, 0.385 µs at slow, 0.225 µs at fast | at most 1 µs | extracted core |
| droop | 22.2 µV at fast | at most 150 µV | extracted core |
| false_trip | 0 at tt, slow and fast | 0 | extracted core |
| supply_current | 35.19 µA at tt | at most 60 µA | extracted core, sequencer as routed kit cells |
| a1_gain | 79.2 to 79.5 dB at tt, 82.8 dB at slow, 59.2 to 59.5 dB at fast | at least 40 dB | extracted core |
| autozero_loop_stability | 88.7° at tt, 88.3° at slow, 87.4° at fast | at least 60° | schematic |
| cmfb_stability | at least 70.6° at every corner and load state | at least 45° | schematic |
| bias_startup | 1.45 and 5.69 µs at tt, 2.23 and 6.44 µs at slow, 0.89 and 4.62 µs at fast (1 µs and 100 µs ramps) | at most 10 µs | extracted core |
| model_agreement (+5 mV in series) | 4.9 µV at tt, 5.6 µV at slow, 10.3 µV at fast | at most 50 µV | model against extracted core |
| model_refresh_trip (stretch) | 147.0 µV at tt, 132.8 µV at slow, 211.7 µV at fast | at most 250 µV | model |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 | RTL with the model |
| sequencer_route | 0 violations | 0 | routed netlist |
| sequencer_setup_slow, _fast | 398.83 ns, 399.36 ns | at least 0 | routed netlist, 5% derate |
| sequencer_hold_slow, _fast | 0.314 ns, 0.103 ns | at least 0 | routed netlist, 5% derate |
| core_area (reported) | 10,779 µm² (81.2 by 132.75 µm) | none | drawn layout |
| offset_loop_gain (own row) | 62.7 to 63.0 dB at tt, 64.9 to 65.1 dB at slow, 49.7 to 50.3 dB at fast | at least 32 dB | schematic |
| model_agreement_offset (own row, −8 mV in series) | 2.0 µV at tt, 3.8 µV at slow, 6.7 µV at fast | at most 50 µV | model against extracted core |
| booster_stability (own row) | 69.7° at tt, 70.2° at slow, 72.3° at fast (worse loop, both loads, vcm 0 and 0.3 V) | at least 60° | schematic |
| model_refresh_bound (own row) | 147.0, 132.8 and 211.7 µV at tt, slow and fast | at most 500 µV | model |
| offset_range (own row, ±8 mV in series) | 21.9 to 22.4 µV at tt, 22.1 to 24.1 µV at slow, 60.4 to 62.1 µV at fast | at most 500 µV | extracted core |
| core_a1_gain (signoff/kiezo_core.toml) | 79.2 to 79.5 dB at tt, 82.8 dB at slow, 59.2 to 59.5 dB at fast | at least 40 dB | extracted core |
| core_unit_current (own row, signoff/kiezo_core.toml) | 0.999 at tt, 0.994 at slow, 0.998 of the typical unit current at fast | 0.65 to 1.35 | extracted core, schematic bias |

In the same run the drawn core passed the kit's DRC and its LVS, and LVS caught the planted crossed input-pair drains. The bias's VCMO diode ten times too wide was caught by model_refresh_bound, the start-up pull-up gated from VDDA by bias_startup (the bias never starts at slow, and the bench gives the record's length as a failing lower bound), and READY rising with S3 by sequencer_bench. No release is cut.

The supply current at slow and fast is no longer a row in CI, because the sequencer deck takes about 14 minutes of one core at each corner and three settings failed to shorten it (Design failures, "Sequencer deck within CI time"). `make supply-corners` runs it at every corner. Its last run, on commit fc43206, gave 35.19 µA at tt, 25.87 µA at slow and 56.92 µA at fast (33.63, 24.52 and 52.95 µA analog, 1.57, 1.35 and 3.96 µA sequencer), all within the 60 µA. The datasheet gives the current by block at tt from `make supply-split`.

The datasheet gives the same rows with minimum, typical and maximum, and the curves. Other records are kept with the design: the trip reading against a static search (doc/trip_check.rst), A1's offset range and the long mismatch run (doc/offset_range.rst), the supply bench (doc/supply.rst), the model (doc/model.rst), the crossings of supply, temperature and process (doc/crossings.rst), the layout (doc/layout.rst), the sequencer and its flow (doc/sequencer.rst, doc/flow.rst), run times (doc/simulation.rst), the design review (doc/design_review.rst) and the design failures with their fixes (doc/failures.rst).

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45 with d_cosim, Icarus, Verilator and a C++ compiler (for ngspice's vlnggen), xschem, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (PYTHON_EXE), Python 3, the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), and OpenROAD-flow-scripts with OpenROAD under FLOW_HOME (default /opt/orfs/flow). `make datasheet` installs matplotlib into a virtual environment under build/.

## Use

Every target builds what it needs first. Runs go to build/run/, one folder per target.

| target | what it runs |
|---|---|
| `make sim` | whole circuit at typical: sampling, comparison and a trip |
| `make corners` | main at tt, slow and fast, both common-mode ends |
| `make mc` | trip at tt, slow and fast, both common-mode ends, over 30 fixed-seed mismatch samples, with each error, the mean and sigma |
| `make mc-tail` | A1's offset stored, held and servoed at DC over 500 fixed-seed samples a corner on both views, then each device group's share of Vos1 at slow |
| `make trip-check` | static search of the trip point against the trip bench at tt and slow |
| `make crossings` | shortest bench of each block at five crossings of supply, temperature and process |
| `make model` | real-number model at tt, slow and fast: block runs, two trips against the transistors, 1,000 refreshes |
| `make supply-corners` | supply bench at tt, slow and fast, with the three totals |
| `make supply-split` | supply current by block at tt, the analog part split on the schematic core |
| `make supply-whole` | the whole supply deck, the routed cells inside the whole circuit, at tt and fast |
| `make layout` | draw kiezo_core in Magic and write its LVS schematic |
| `make lvs` | the kit's DRC and LVS of the drawn core through signoff |
| `make pex` | capacitance-only extraction of the core |
| `make layout-png` | picture of the layout for the documents |
| `make flow` | sequencer through the OpenROAD flow, timed at the slow and fast corners |
| `make datasheet` | nominal sweeps, then the datasheet's curves and table from a sign-off run's values (DATASHEET_VALUES, DATASHEET_RUN) |
| `make test` | build, layout, unit tests, then `signoff run` on the core and on the whole circuit |

Measured times: `make sim` took 1 min 4 s of wall time on a clean clone with FLOW_HOME unset (commit d94cddc), `make mc-tail` 31 min 31 s on eight cores (commit 74f60c9), and `make test` 21 min 53 s and 25 min 42 s on eight cores in the two CI runs above. The supply bench's sequencer deck takes 816 to 858 s of one core at each corner (`make supply-corners` on commit fc43206), so `make supply-corners`, which runs the three corners side by side by default, should take about as long. That figure is an estimate, not a timed run.

`.ci/run` installs what the machine lacks, checks the tools and calls `make test`.

## Open items

signoff/pending lists what is not met, and CI prints it.

| item | state |
|---|---|
| cm_cap_decimal (planted fault) | not caught: with A1's common-mode compensation capacitors at a tenth, cmfb_stability still reads 65.8° at fast, above its 45°, so the fault stays in as a listed miss |
| supply budget | 35.19 µA at tt against the specification's 30 µA budget sum, with every block over its share (the 60 µA limit is met) |
| offset_dc_trip_agreement | the DC offset deck and the trip deck disagreed by 21.3 µV at −8 mV against the 20 µV of the method check (Offset range), in a run that predates the booster capacitors and was not repeated |
