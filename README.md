# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C, with the input common mode from 0 V to 0.3 V. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path. The datasheet (doc/datasheet.rst) gives the pins, the refresh sequence and how to connect the IP.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

RESULTS_RUN

kiezo_core (A1, A2, S1 and the hold capacitors) is drawn, and every bench that holds it simulates its capacitance-only extraction. The bias, comparator, output switches and sequencer stay schematics in those benches. The azloop, cmfb and booster benches build A1 and A2 from their schematics, whose wire loads are taken from the core's extraction, so that they can open a loop. The model rows come from the real-number model with its parameters taken from block runs on the extracted core at the same corner. A range is the spread over the runs of a row, and the worst value is the one held to the limit.

RESULTS_TABLE

The datasheet gives the same rows with minimum, typical and maximum, and the curves. Other records are kept with the design: the trip reading against a static search (doc/trip_check.rst), A1's offset range and the long mismatch run (doc/offset_range.rst), the supply bench (doc/supply.rst), the model (doc/model.rst), the crossings of supply, temperature and process (doc/crossings.rst), the layout (doc/layout.rst), the sequencer and its flow (doc/sequencer.rst, doc/flow.rst), run times (doc/simulation.rst), the design review (doc/design_review.rst) and the design failures with their fixes (doc/failures.rst).

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45 with d_cosim, Icarus, Verilator and a C++ compiler (for ngspice's vlnggen), xschem, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (PYTHON_EXE), Python 3, the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk), and OpenROAD-flow-scripts with OpenROAD under FLOW_HOME (default /opt/orfs/flow). `make datasheet` installs matplotlib into a virtual environment under build/.

## Use

Every target builds what it needs first. Runs go to build/run/, one folder per target.

| target | what it runs | time on eight cores |
|---|---|---|
| `make sim` | whole circuit at typical: sampling, comparison and a trip | about 1 minute |
| `make corners` | main at tt, slow and fast, both common-mode ends | about 2 minutes |
| `make mc` | trip at tt, slow and fast, both common-mode ends, over 30 fixed-seed mismatch samples, with each error, the mean and sigma | about 15 minutes |
| `make mc-tail` | A1's offset stored, held and servoed at DC over 500 fixed-seed samples a corner on both views, then each device group's share of Vos1 at slow | about 32 minutes |
| `make trip-check` | static search of the trip point against the trip bench at tt and slow | about 10 minutes |
| `make crossings` | shortest bench of each block at five crossings of supply, temperature and process | about 10 minutes |
| `make model` | real-number model at tt, slow and fast: block runs, two trips against the transistors, 1,000 refreshes | about 3 minutes |
SUPPLY_TARGETS| `make layout` | draw kiezo_core in Magic and write its LVS schematic | under a minute |
| `make lvs` | the kit's DRC and LVS of the drawn core through signoff | about a minute |
| `make pex` | capacitance-only extraction of the core | under a minute |
| `make layout-png` | picture of the layout for the documents | seconds |
| `make flow` | sequencer through the OpenROAD flow, timed at the slow and fast corners | about a minute |
| `make datasheet` | nominal sweeps, then the datasheet's curves and table from a sign-off run's values (DATASHEET_VALUES, DATASHEET_RUN) | about 10 minutes |
| `make test` | build, layout, unit tests, then `signoff run` on the core and on the whole circuit | TEST_TIME |

`.ci/run` installs what the machine lacks, checks the tools and calls `make test`.

## Open items

OPEN_ITEMS
