# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

The figures below come from `bash .ci/run` with an empty HOME on a clean clone of commit b199db8, whose `signoff run signoff/kiezo.toml` ran every row at the corners named (37 min 2 s of wall time on eight cores, over the 30 minutes that CI may take). That run ended SIGNOFF FAIL only because the planted start-up fault was judged an error rather than a catch (see Open items). Commit aa64cf4 lists that fault as a miss, and commit f2ac3bf adds the booster bench's view to the datasheet table script, and CI was run again on f2ac3bf (see the last paragraph of this section). kiezo_core is drawn (Core layout) and every bench that holds it simulates its extraction, with capacitance only: main, trip, delay, dvdt, autozero, droop, preamp, startup, supply, offsetrange and the model's block runs. The bias, comparator, output switches and sequencer cells stay schematics there, which is why signoff labels these rows "on the schematic". The azloop, cmfb and booster benches build A1 and A2 from their schematics, so that they can open a loop, and their figures are schematic figures. The model rows come from the real-number model with its parameters taken from block runs on the extracted core at the same corner. A range is the spread over the runs of that row, and the worst value is the one against the limit. The datasheet (doc/datasheet.rst) has the same rows with min, typical and max.

| row | figure | limit | view |
|---|---|---|---|
| main_tt | 25.144 mV | 24.5 to 25.5 mV | extracted core |
| main_corners | 25.143 to 25.144 mV at tt, 25.197 mV at slow, 25.065 to 25.066 mV at fast (vcm 0 and 0.3 V) | 24.5 to 25.5 mV | extracted core |
| trip_error | −4.7 to +39.5 µV over 180 runs | ±500 µV | extracted core |
| autozero_time | 0.73 to 0.76 µs at tt, 1.05 to 1.06 µs at slow, 0.32 to 0.34 µs at fast | at most 5 µs | extracted core |
| prop_delay | 0.289 µs at tt, 0.385 µs at slow, 0.225 µs at fast | at most 1 µs | extracted core |
| droop | 22.2 µV at fast | at most 150 µV | extracted core |
| false_trip | 0 at tt, slow and fast | 0 | extracted core |
| supply_current | 35.19 µA at tt (33.63 µA analog, 1.57 µA sequencer) | at most 60 µA | extracted core and RTL sequencer, plus the routed sequencer as kit cells with its wire loads |
| supply_current_corners (own row) | 35.19 µA at tt, 25.87 µA at slow, 56.92 µA at fast | at most 60 µA | the same |
| a1_gain | 79.2 to 79.5 dB at tt, 82.8 dB at slow, 59.2 to 59.5 dB at fast | at least 40 dB | extracted core |
| autozero_loop_stability | 87.5° to 88.8° at every corner | at least 60° | schematic |
| cmfb_stability | at least 69.6° at every corner and state | at least 45° | schematic |
| booster_stability (own row) | 71.0° at tt, 71.7° at slow, 73.0° at fast (worse of the two loops, sampling and comparison loads, vcm 0 and 0.3 V) | at least 60° | schematic |
| bias_startup | 1.45 and 5.69 µs at tt, 2.23 and 6.44 µs at slow, 0.89 and 4.62 µs at fast (1 µs and 100 µs ramps) | at most 10 µs | extracted core |
| model_agreement | 5.4 µV at tt, 5.7 µV at slow, 9.2 µV at fast | at most 50 µV | model against extracted core |
| model_refresh_trip (stretch) | 147.3 µV at tt, 132.9 µV at slow, 213.7 µV at fast | at most 250 µV | model |
| sequencer_bench | 0 failures | 0 | RTL with the model |
| sequencer_reset | 0 unknown outputs | 0 | RTL with the model |
| sequencer_route | 0 violations | 0 | routed netlist |
| sequencer_setup_slow, _fast | 398.83 ns, 399.36 ns | at least 0 | routed netlist, 5% derate |
| sequencer_hold_slow, _fast | 0.314 ns, 0.103 ns | at least 0 | routed netlist, 5% derate |
| core_area (reported) | 10,779 µm² (81.2 by 132.75 µm) | none | drawn layout |
| offset_loop_gain (own row) | 62.7 to 63.0 dB at tt, 64.9 to 65.1 dB at slow, 49.7 to 50.3 dB at fast | at least 32 dB | schematic |
| model_refresh_bound (own row) | 147.3, 132.9 and 213.7 µV at tt, slow and fast | at most 500 µV | model |
| offset_range (own row) | 21.9 to 22.4 µV at tt, 22.1 to 24.1 µV at slow, 60.4 to 62.1 µV at fast | at most 500 µV | extracted core |
| core_a1_gain (signoff/kiezo_core.toml, bias from kiezo_bias at the run's corner) | 79.2 to 79.5 dB at tt, 82.8 dB at slow, 59.2 to 59.5 dB at fast | at least 40 dB | extracted core |

In the same CI run the drawn core passed the kit's DRC and its LVS (SIGNOFF PASS for signoff/kiezo_core.toml, with the crossed input-pair drains caught by LVS). The bias's VCMO diode ten times too wide was caught by model_refresh_bound, and READY rising with S3 by sequencer_bench. cm_cap_decimal and startup_gate_rail were not caught, and both are listed misses in signoff/pending. No release is cut.

core_a1_gain now takes its bias from kiezo_bias at the run's corner and reads what a1_gain reads. The 5 to 6 dB gap that an earlier version of this page put down to the output clamp came from the deck's fixed tt bias voltages, and that explanation is withdrawn.

Trip error over 30 fixed-seed mismatch samples, from the trip_error runs of the CI run of commit b199db8, summarised by the script that `make mc` uses:

| corner | vcm | mean | sigma | min | max |
|---|---|---|---|---|---|
| tt | 0 | 3.7 µV | 2.7 µV | −1.8 µV | 7.6 µV |
| tt | 0.3 V | 3.8 µV | 2.4 µV | −0.6 µV | 8.4 µV |
| slow | 0 | 4.7 µV | 3.1 µV | −0.6 µV | 10.3 µV |
| slow | 0.3 V | 4.4 µV | 2.9 µV | −2.1 µV | 9.9 µV |
| fast | 0 | 12.8 µV | 9.3 µV | −3.7 µV | 36.5 µV |
| fast | 0.3 V | 13.0 µV | 9.9 µV | −4.7 µV | 39.5 µV |

The trip bench extrapolates two ramp trips to zero slope of A1's output. A static search of the trip point, with SNS held through a whole refresh, agreed with that reading within 5 µV at tt and slow on commit 586a8fb (Static trip check, "Results"). At the worst trip_error sample of the CI run of commit b199db8 (fast, vcm 0.3 V, sample 5), the static search put the trip between 25.0247 and 25.0309 mV, against the zero-slope reading of 25.0395 mV, so the reading is 8.6 to 14.8 µV high there. That search was run by hand with `benches/trip_static.py` on the header and cells of that CI run's folder, because `make trip-check` runs only nominal devices at tt and slow.

`bash .ci/run` on a clean clone of commit f2ac3bf, with an empty HOME, then exited 0 in 38 min 3 s: SIGNOFF PASS for signoff/kiezo_core.toml and SIGNOFF OPEN for signoff/kiezo.toml, with only the two listed fault misses open. Its circuit and decks are those of b199db8.

## Offset range

A1's offset Vos1 is stored on the hold capacitors as a correction of about eight times its size, which A1 must carry as an output swing while it samples. The offset_range row, a row of the project's own, runs the trip deck with +8 mV and with −8 mV in series with A1's positive input at tt, slow and fast and both common-mode ends, and holds the larger error to the specification's 0.5 mV (Offset range). The design aims at ±100 µV there. Its figures from the CI run are in the table above.

`make mc-tail` runs the DC store, hold and servo deck (offset_dc) over 500 fixed-seed mismatch samples at each corner and common-mode end, on the extracted core and on the schematic side by side, and then each device group's share of Vos1 over 100 samples at slow, vcm 0.3 V. The figures below come from one run of `make mc-tail` on commit 74f60c9 (31 min 31 s of wall time on eight cores). The residual is the input that the servo needs to null A1's output after the hold, which leaves out the switches' injection and the droop that the trip deck includes (Offset range, "Check against the DC deck").

| corner | vcm | σ(Vos1), extracted | σ(Vos1), schematic | widest stored correction, extracted / schematic | worst residual, extracted / schematic |
|---|---|---|---|---|---|
| tt | 0 | 1.112 mV | 1.123 mV | +32.08 / +30.37 mV | −5.7 / −8.8 µV |
| tt | 0.3 V | 1.104 mV | 1.115 mV | +31.48 / +29.97 mV | −6.7 / −10.0 µV |
| slow | 0 | 1.215 mV | 1.229 mV | +32.42 / +31.08 mV | −2.0 / −2.1 µV |
| slow | 0.3 V | 1.213 mV | 1.227 mV | +31.68 / +30.55 mV | −1.9 / −2.2 µV |
| fast | 0 | 1.029 mV | 1.028 mV | +33.36 / +28.23 mV | +40.1 / −72.0 µV |
| fast | 0.3 V | 1.009 mV | 1.010 mV | +32.63 / +27.91 mV | +45.1 / −79.8 µV |

No sample's residual exceeded 100 µV. The two views give the same σ(Vos1) within 1.2%, so the extraction does not narrow the spread. The largest |Vos1| of any run is 4.18 mV (slow, extracted core), about half the ±8 mV that offset_range holds, and 8 mV is 6.6 σ at slow. At fast the residual no longer scales with Vos1 alone: the schematic's sample 20, with a Vos1 of 2.6 mV, needs −80 µV, because its mismatch lowers A1's gain while it samples.

With one device group mismatched at a time (schematic, slow, vcm 0.3 V, 100 samples), the CMFB shares set 45% of the variance of Vos1 (σ 0.79 mV), the folding sinks 31% (0.65 mV), the PMOS loads 9% (0.36 mV), the input pair 8% (0.32 mV), the boosters 3% and A2 4%. The group variances add up to 1.15 times the variance with every device mismatched (σ 1.174 against 1.097 mV), so the groups' effects partly cancel.

## Supply current

The supply bench runs two decks side by side and adds their mean currents over the same 64 µs refresh, each window taken from its own first opening of S1 after reset, and each deck fails unless S1 opens again exactly 64 µs later. The analog deck holds kiezo_analog (the extracted core, the other analog blocks as schematics) with the sequencer's RTL in d_cosim, as the other whole-circuit decks do. Its VDDA and the VDDD of the switch drivers, comparator-reset drivers and AND2 make the analog figure. The sequencer deck holds the 125 routed kit cells alone, each routed net with its capacitance from the flow's SPEF, the inputs behind kit buffers on a supply of their own and the outputs loaded as kiezo_analog loads them, and gives the sequencer's own VDDD. Every figure is from transistors, none from Liberty. The analog deck fails unless the bias unit current stays within its window at that corner through the refresh, A1's output common mode is near VCMO at the end of the refresh, and TRIP rises when SNS steps above the threshold after it. A hand run of the analog deck at tt on a copy whose bias resistor was cut off (tests/cases/bias_dead.patch, a deliberate test bug that no row lists) drew only 3.92 µA from VDDA, which alone would pass the 60 µA, but read a unit current of 0.11 µA and an output common mode 662 mV from VCMO, and TRIP never rose, so the run failed its measure and logged errors, which void it. `signoff sim signoff/kiezo.toml supply --corner tt` on that copy failed the bench, and both supply rows were left without a figure.

| corner | analog | sequencer | sum | run |
|---|---|---|---|---|
| tt | 33.63 µA | 1.57 µA | 35.19 µA | CI run of commit b199db8 |
| slow | 24.52 µA | 1.35 µA | 25.87 µA | CI run of commit b199db8 |
| fast | 52.95 µA | 3.96 µA | 56.92 µA | CI run of commit b199db8 |

The whole deck, with the routed cells inside the whole circuit, stays as `make supply-whole`, and no row uses it. It gave 35.28 µA at tt and 57.23 µA at fast in the CI run of commit 432993f and stops at slow. The split reads 0.3% and 0.5% less. Halving the largest step moved the analog current by less than 0.01% at tt and fast and the sequencer's by 2.5% at tt and 0.2% at fast, in hand runs of the two decks. The sequencer deck needs gear integration and an operating point under reset, where trapezoidal integration stopped at one corner or another (Design failures, same entry). Note that gear reads the sequencer's current 5.0%, 2.9% and 7.4% lower than trapezoidal integration at tt, slow and fast, and the halving check does not cover that difference.

The bias resistor is rppd, so the bias unit current spreads 2.1 times over the corners (0.77, 1.04 and 1.63 µA at slow, tt and fast). With rhigh the whole deck gave 87.86 µA at fast (design review, R17).

## Model

The real-number model (Real-number model) takes A1's gain in comparison and while it samples, its pole and output limits, gm2/gm1, Vos1, the injection step, the droop rate, the comparator's thresholds and delay, and two noise terms from block runs on the extracted core at each corner, and runs with the sequencer's own RTL in Icarus. A1 has less gain in comparison, where the output clamp is on, than while it samples (59.4 against 66.9 dB at fast), so the model takes its sampling gain from the DC store deck as the stored correction over the residual. The sample deck reads the injection and the droop with SNS on REF, because the hold difference moves by about 70 µV at fast while A1's output is clipped and comes back when the output returns to balance, as it does at a trip. In the CI run of commit b199db8, with 5 mV in series with A1's positive input, the extracted transistors tripped at −7.3, −5.0 and −16.0 µV from 25 mV at tt, slow and fast, and the model at −12.7, −10.7 and −25.2 µV. Over 1,000 refreshes with the estimated noise, the worst trip error was 147.3, 132.9 and 213.7 µV, so the stretch goal of 250 µV is met at every corner. The stored noise is 43.5, 39.7 and 57.9 µV and the comparison noise 7.5, 5.3 and 20.0 µV, both input-referred (model bench at commit 27bbf8c, same circuit). On slow crossings at 10 µV/µs, where A1's noise can toggle the comparator, the model counted extra TRIP edges at fast, so a system that acts on TRIP should take its first rising edge. ngspice has no periodic noise analysis, so the noise is an estimate from .noise (Real-number model, "Parameters").

## Open items

signoff/pending lists what is not met. The planted faults cm_cap_decimal and startup_gate_rail are not caught and stay in as listed misses. With A1's common-mode compensation capacitors at a tenth, cmfb_stability still passes its 45°. With the start-up pull-up gated from VDDA, the bias never starts at slow, so those startup runs give no figure, and signoff counts a run without a figure as an error, not as a catch. A weaker slip (the pull-up 200 µm long) still started within 6.5 µs everywhere. supply_run_time is open because the sequencer deck takes about 15 minutes of one core at each corner. CI as a whole took 37 minutes against its 30. The DC offset deck and the trip deck disagreed by 21.3 µV against the 20 µV of the method check at −8 mV (offset_dc_trip_agreement, Offset range), in a run that predates the booster capacitors and was not repeated.

## Simulation cost

Each whole-circuit run is one ngspice process with the sequencer's RTL in d_cosim through Verilator. The device equations take about 90% of a run, and the co-simulation 2 to 5%. The rig's clock has tanh-shaped 5 ns edges through 50 Ω, so that it sets no breakpoints. Each corner of the former PULSE source made ngspice cut its step to a tenth, which cost half the time points of a run (Design failures, "Whole-circuit runs spent half their time points on the clock's corners"). The times below are the user CPU times of hand reruns of decks written by `signoff sim` on commit 1aacdcc, the same circuit and decks as the CI run, three runs side by side, extracted core.

| deck | tt | slow | fast |
|---|---|---|---|
| trip (144.5 µs, vcm 0.3 V, sample 1) | 31.5 s | 33.4 s | 35.0 s |
| main (76 µs) | 15.8 s | 14.5 s | 14.9 s |
| dvdt | 26.6 s | 26.7 s | 26.3 s |

Every whole-circuit run is now within the 40 s ceiling. The delay deck sets breakpoints every 0.25 ns for 1 µs after its input step and takes about 12 s. The supply bench's sequencer deck took 854 to 920 s of one core at each corner, and its analog deck 27 to 42 s. In the CI run the three sequencer runs started late, so CI took 37 min 2 s on eight cores.

The model bench runs the same trip deck with the series offset, five short block runs and the model. The OpenROAD flow takes about a minute on two cores, and `make test` runs it twice, once to build the sequencer's transistor netlist and once as the flow bench. `make sim` on a clean clone with FLOW_HOME unset took 1 min 4 s of wall time on commit d94cddc (netlists, the Verilator library, the layout and three main runs at tt), while CI ran beside it on the same machine. It builds no OpenROAD flow.

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45 with d_cosim, Icarus, Verilator and a C++ compiler (for ngspice's vlnggen), xschem, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (PYTHON_EXE), Python 3, the IHP SG13G2 PDK under PDK_ROOT, and OpenROAD-flow-scripts with OpenROAD under FLOW_HOME. `make datasheet` installs matplotlib into a virtual environment under build/.

## Use

    make sim       # whole circuit at typical: sampling, comparison and a trip
    make corners   # main at tt, slow and fast, both common-mode ends
    make mc        # trip at tt, slow and fast, both common-mode ends, over 30 fixed-seed mismatch samples; prints each error, mean and sigma
    make mc-tail   # A1's offset stored, held and servoed at DC at tt, slow and fast, both common-mode ends, over 500 fixed-seed mismatch samples on the extracted core and the schematic, then each device group's share of Vos1 over 100 samples at slow; prints sigma, widest correction and worst residual
    make supply-whole # the whole supply deck, the routed cells inside the whole circuit, at tt and fast (about 15 minutes of one core each)
    make trip-check # static search of the trip point against the trip bench at tt and slow, side by side
    make crossings # shortest bench of each block at five supply, temperature and process crossings (doc/crossings.rst)
    make model     # real-number model at tt, slow and fast: block runs, trip against the transistors, 1,000 refreshes
    make layout    # draw kiezo_core in Magic (build/layout/kiezo_core.gds) and write its LVS schematic
    make lvs       # kit DRC and LVS of the drawn core through signoff (Core layout)
    make pex       # capacitance-only extraction of the core (build/extracted/kiezo_core.spice)
    make layout-png # picture of the layout for the documents
    make flow      # sequencer through the OpenROAD flow, timed at the slow and fast corners (Sequencer flow)
    make datasheet # nominal sweeps, then the datasheet's curves and table from a signoff run's values (DATASHEET_VALUES, DATASHEET_RUN)
    make test      # build, layout, unit tests, then signoff run on the core and the whole circuit, sequencer testbench included
