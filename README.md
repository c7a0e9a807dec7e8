# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

The figures below come from `bash .ci/run` with an empty HOME on a clean clone of commit 432993f, whose `signoff run signoff/kiezo.toml` ran every row at the corners named (34 min 18 s of wall time on eight cores, over the 30 minutes that CI may take, because the supply deck runs about 15 minutes at each corner). kiezo_core is drawn (Core layout) and every bench that holds it simulates its extraction, with capacitance only: main, trip, delay, dvdt, autozero, droop, preamp, startup, supply, offsetrange and the model's block runs. The bias, comparator, output switches and sequencer cells stay schematics there, which is why signoff labels these rows "on the schematic". The azloop and cmfb benches build A1 and A2 from their schematics, so that they can open a loop, and their figures are schematic figures. The model rows come from the real-number model with its parameters taken from block runs on the extracted core at the same corner. A range is the spread over the runs of that row, and the worst value is the one against the limit. The datasheet (doc/datasheet.rst) has the same rows with min, typical and max.

| row | figure | limit | view |
|---|---|---|---|
| main_tt | 25.145 mV | 24.5 to 25.5 mV | extracted core |
| main_corners | 25.143 to 25.145 mV at tt, 25.196 mV at slow, 25.064 mV at fast (vcm 0 and 0.3 V) | 24.5 to 25.5 mV | extracted core |
| trip_error | −16.3 to +43.4 µV over 180 runs | ±500 µV | extracted core |
| autozero_time | 0.74 to 0.76 µs at tt, 1.06 to 1.07 µs at slow, 0.37 to 0.38 µs at fast | at most 5 µs | extracted core |
| prop_delay | 0.297 µs at tt, 0.389 µs at slow, 0.232 µs at fast | at most 1 µs | extracted core |
| droop | 22.2 µV at fast | at most 150 µV | extracted core |
| false_trip | 0 at tt, slow and fast | 0 | extracted core |
| supply_current | 35.28 µA at tt (33.62 µA VDDA, 1.65 µA VDDD) | at most 60 µA | extracted core, routed sequencer as kit cells with its wire loads |
| supply_current_corners (own row) | 35.28 µA at tt, 57.23 µA at fast, no figure at slow (**open**, signoff/pending) | at most 60 µA | the same |
| a1_gain | 79.2 to 79.5 dB at tt, 82.8 dB at slow, 59.2 to 59.5 dB at fast | at least 40 dB | extracted core |
| autozero_loop_stability | 87.8° to 88.8° at every corner | at least 60° | schematic |
| cmfb_stability | at least 68.0° at every corner and state | at least 45° | schematic |
| bias_startup | 1.45 and 5.70 µs at tt, 2.23 and 6.45 µs at slow, 0.89 and 4.62 µs at fast (1 µs and 100 µs ramps) | at most 10 µs | extracted core |
| model_agreement | 8.9 µV at tt, 7.8 µV at slow, 41.4 µV at fast | at most 50 µV | model against extracted core |
| model_refresh_trip (stretch) | 153.5 µV at tt, 138.0 µV at slow, 248.3 µV at fast | at most 250 µV | model |
| sequencer_bench | 0 failures | 0 | RTL with the model |
| sequencer_reset | 0 unknown outputs | 0 | RTL with the model |
| sequencer_route | 0 violations | 0 | routed netlist |
| sequencer_setup_slow, _fast | 398.83 ns, 399.36 ns | at least 0 | routed netlist, 5% derate |
| sequencer_hold_slow, _fast | 0.314 ns, 0.103 ns | at least 0 | routed netlist, 5% derate |
| core_area (reported) | 10,779 µm² (81.2 by 132.75 µm) | none | drawn layout |
| offset_loop_gain (own row) | 62.8 to 63.0 dB at tt, 64.9 to 65.1 dB at slow, 49.7 to 50.3 dB at fast | at least 32 dB | schematic |
| model_refresh_bound (own row) | 153.5, 138.0 and 248.3 µV at tt, slow and fast | at most 500 µV | model |
| offset_range (own row) | 24.0 to 25.5 µV at tt, 23.6 to 24.0 µV at slow, 62.0 to 63.7 µV at fast | at most 500 µV | extracted core |
| core_a1_gain (signoff/kiezo_core.toml, bias voltages from the bench, so unchanged by the bias) | 79.2 to 79.5 dB at tt, 82.7 to 82.8 dB at slow, 56.0 to 56.9 dB at fast | at least 40 dB | extracted core |

In the same CI run the drawn core passed the kit's DRC and its LVS (SIGNOFF PASS for signoff/kiezo_core.toml, with the crossed input-pair drains caught by LVS), and signoff/kiezo.toml ended SIGNOFF OPEN: supply_current_corners is its only failed row (no figure at slow), and the planted fault cm_cap_decimal is not caught. Both are on the pending list. With A1's common-mode compensation capacitors at a tenth of their size, cmfb_stability fell from 66.2° to 52.3° in the run of commit d4d2253 and still passes its 45°, because the resized A1's CMC pole and output wiring now set most of the margin. The bias's VCMO diode ten times too wide was caught by model_refresh_bound, and READY rising with S3 by sequencer_bench. No release is cut.

At fast, core_a1_gain reads 5 to 6 dB less than a1_gain. Both benches have S1 open, so the output clamp conducts in both, but core_gain holds the hold nodes from the bench and reads the gain differently; the gap was not looked into further.

Trip error over 30 fixed-seed mismatch samples, from the trip_error runs of the CI run of commit d4d2253 (before the bias resistor became rppd; the run of 432993f spans −16.3 to +43.4 µV and was not summarised by corner), summarised by the script that `make mc` uses:

| corner | vcm | mean | sigma | min | max |
|---|---|---|---|---|---|
| tt | 0 | 2.4 µV | 3.3 µV | −4.1 µV | 8.5 µV |
| tt | 0.3 V | 2.2 µV | 3.7 µV | −5.2 µV | 8.8 µV |
| slow | 0 | 5.2 µV | 4.1 µV | −3.1 µV | 15.0 µV |
| slow | 0.3 V | 4.9 µV | 4.0 µV | −2.3 µV | 13.1 µV |
| fast | 0 | 12.2 µV | 13.0 µV | −14.6 µV | 43.9 µV |
| fast | 0.3 V | 13.1 µV | 14.0 µV | −12.0 µV | 47.5 µV |

The spread is a tenth of what the first landing's A1 gave (σ 37 to 57 µV). gm2/gm1 is three times larger (0.118 at tt in the model bench, against 0.039), and A1 keeps more gain while it carries the correction; how much each contributes was not separated.

An earlier version of this page put the narrower spread of the extracted core down to per-finger mismatch draws in the extraction. That explanation is withdrawn. The kit scales delvto and factuo with the area of the whole device, so one draw for a 20-finger device has the same sigma as twenty draws of one finger each, and the schematic figures it was compared with came from an earlier A1 and an earlier trip reading. The long DC mismatch run below puts the schematic and the extracted core side by side on the same deck.

The trip bench extrapolates two ramp trips to zero slope of A1's output. A static search of the trip point, with SNS held through a whole refresh, agrees with that reading within 5 µV at tt and slow (Static trip check, "Results"; `make trip-check`).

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

The supply bench runs the whole circuit with the extracted core, the other analog blocks as schematics and the routed sequencer as its 125 kit cells, each routed net loaded with its capacitance from the flow's SPEF. Kit buffers on a supply of their own drive CLK, RST_N and REFRESH. The bench takes the mean VDDA and VDDD currents over exactly one 64 µs refresh from the first opening of S1 after reset, and fails unless S1 opens again 64 µs later. Every figure is from transistors, none from Liberty. The settings that carry the cells through a refresh (KLU, a 1 Tohm node shunt, and breakpoints every 0.5 ns from 2 ns to 8 ns into each clock edge) are described in Design failures, "Supply deck over a whole refresh". Halving the step moved the VDDD current by 2.8% at tt, in a run made by hand on the deck with the former rhigh bias. The bench checks that the sequencer runs its refresh, but nothing in it checks that the analog part is biased, so a dead bias would read as a low current and pass.

| corner | VDDA | VDDD | sum | run |
|---|---|---|---|---|
| tt | 33.62 µA | 1.65 µA | 35.28 µA | CI run of commit 432993f |
| slow | no figure | no figure | no figure | stopped at 0.451 µs in the supply ramp |
| slow, VDDD up from the start | 24.52 µA | 1.39 µA | 25.91 µA | `signoff sim signoff/kiezo.toml supply` on a copy of the deck, rppd bias |
| fast | 52.89 µA | 4.34 µA | 57.23 µA | CI run of commit 432993f |

The bias resistor is now rppd in place of rhigh, so the bias unit current spreads 2.1 times over the corners (0.77, 1.04 and 1.63 µA at slow, tt and fast) instead of 4.3 times. With rhigh the same deck gave 87.86 µA at fast (design review, R17).

## Model

The real-number model (Real-number model) takes A1's gain, pole and output limits, gm2/gm1, Vos1, the injection step, the droop rate, the comparator's thresholds and delay, and two noise terms from block runs on the extracted core at each corner, and runs with the sequencer's own RTL in Icarus. In the CI run of commit d4d2253, with 5 mV in series with A1's positive input, the extracted transistors tripped at −9.4, −5.0 and −19.9 µV from 25 mV at tt, slow and fast, and the model at −18.6, −14.7 and −58.5 µV. Over 1,000 refreshes with the estimated noise (43.8, 43.0 and 49.3 µV stored at each sample, 7.5, 4.4 and 18.9 µV during comparison, both input-referred), the trip error had a mean of −16.8, −13.2 and −52.9 µV and a spread of 43.9, 42.8 and 52.7 µV, and the stretch goal of 250 µV is now met at every corner (223.0 µV at fast). The stored noise is larger than on the first landing's A1 (36 to 44 µV), because a gm2/gm1 three times larger (0.118 against 0.039 at tt) widens the offset loop's bandwidth. No crossing gave a second TRIP edge at the model's 200 µV/µs ramp. On 200 slow crossings at 10 µV/µs, where A1's noise can toggle the comparator, the model counted no extra edge at tt and slow and 0.21 extra edges per crossing at fast, at most 4 in one crossing, so a system that acts on TRIP should take its first rising edge. ngspice has no periodic noise analysis, so the noise is an estimate from .noise (Real-number model, "Parameters").

## Open items

signoff/pending lists what is not met. supply_current_corners has no figure at slow, because the supply deck stops there with "timestep too small" at 0.451 µs in the supply ramp. A copy with VDDD up from the start ran to its end at slow (25.91 µA) but stopped at tt at 33.0 µs, so the deck keeps both supplies ramping (Design failures, "Supply deck over a whole refresh"). supply_run_time is open because the supply deck takes about 15 minutes of one core at each corner and CI took 34 min 18 s against its 30 minutes. The planted fault cm_cap_decimal is no longer caught (see Results) and stays in as a listed miss. The trip deck now exceeds the 40 s ceiling of a whole-circuit run (whole_run_time, see below). The DC offset deck and the trip deck disagree by 21.3 µV against the 20 µV of the method check at −8 mV (offset_dc_trip_agreement, Offset range).

## Simulation cost

Each whole-circuit run is one ngspice process, and about half of its CPU time is spent in the sequencer's co-simulation beside ngspice's own analysis. The times below are the user CPU times of single runs of the decks that `bash .ci/run` wrote, each rerun alone on a quiet machine, with the extracted core and vcm 0.3 V: main and delay from the CI run of commit d4d2253, trip (mismatch sample 1) from that of commit 74f60c9, whose trip deck and circuit are the same.

| deck | tt | slow | fast |
|---|---|---|---|
| main (76 µs) | 29.8 s | 27.9 s | 30.8 s |
| trip (144.5 µs) | 45.5 s | 53.8 s | 65.7 s |
| delay (43 µs) | 15.2 s | 14.8 s | 17.8 s |

The supply deck (88 µs, sequencer as kit cells) took 878 s at tt and 898 s at fast in the CI run of commit 432993f, with eight runs side by side, and stopped after 33 s at slow. The tt run with half the step took 1,495 s of one core. The trip deck exceeds the 40 s ceiling of a whole-circuit run at every corner, which is open in signoff/pending (whole_run_time). The resized A1 costs about 15% more per iteration than the first landing's, whose trip deck took 36.5 s at tt. A 40 ns step ceiling brought it to 39 to 40 s, but stopped one of the 180 trip_error runs with "timestep too small" in each of two CI runs, so the deck keeps its 20 ns step (Design failures, "Trip deck over the 40 s ceiling after A1's resizing"). CI as a whole took 21 min on eight cores before the supply deck ran to its end, and 34 min 18 s with it.

The model bench runs the same trip deck with the series offset, four short block runs and the model, about 100 s of wall time for each corner when the three corners ran side by side. The OpenROAD flow takes about a minute on two cores, and `make test` runs it twice, once to build the sequencer's transistor netlist and once as the flow bench. Every whole-circuit run took about 100 s as first landed, because the sequencer's XSPICE co-simulation makes ngspice cut trtol from 7 to 1, and gear integration with reltol 1e-4 was set on top. The configuration now sets `xtrtol=7` with the default tolerances (Design failures, "Whole-circuit runs were four times too slow").

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45 with d_cosim and Icarus, xschem, Yosys with read_slang, Magic, Netgen, KLayout with its Python module (PYTHON_EXE), Python 3, the IHP SG13G2 PDK under PDK_ROOT, and OpenROAD-flow-scripts with OpenROAD under FLOW_HOME. `make datasheet` installs matplotlib into a virtual environment under build/.

## Use

    make sim       # whole circuit at typical: sampling, comparison and a trip
    make corners   # main at tt, slow and fast, both common-mode ends
    make mc        # trip at tt, slow and fast, both common-mode ends, over 30 fixed-seed mismatch samples; prints each error, mean and sigma
    make mc-tail   # A1's offset stored, held and servoed at DC at tt, slow and fast, both common-mode ends, over 500 fixed-seed mismatch samples on the extracted core and the schematic, then each device group's share of Vos1 over 100 samples at slow; prints sigma, widest correction and worst residual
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
