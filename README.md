# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

Every figure below comes from ngspice runs of the schematic netlists (no layout is drawn yet), made with `signoff sim signoff/kiezo.toml BENCH` at the corners named. A range is the spread over the runs of that row, and the worst value is the one against the limit.

| row | figure | limit | view | run |
|---|---|---|---|---|
| main_tt | 25.152 mV | 24.5 to 25.5 mV | schematic | `make sim` |
| main_corners | 25.149 and 25.152 mV at tt, 25.209 and 25.213 mV at slow, 25.069 and 25.070 mV at fast (vcm 0 and 0.3 V) | 24.5 to 25.5 mV | schematic | `make sim`; main at slow and fast |
| trip_error | −307 to +383 µV over 180 runs (table below) | ±500 µV | schematic | trip at tt, slow and fast, 30 samples |
| autozero_time | 3.45 to 3.50 µs at tt, 4.12 to 4.19 µs at slow, 1.03 to 1.10 µs at fast | at most 5 µs | schematic | autozero at each corner |
| prop_delay | 1.35 µs at tt, 1.49 µs at slow, 0.50 to 0.52 µs at fast (**not met**) | at most 1 µs | schematic | delay at each corner |
| droop | 10.4 µV at fast | at most 150 µV | schematic | droop at fast |
| false_trip | 0 at tt, slow and fast | 0 | schematic | dvdt at each corner |
| supply_current | no figure (**open**); 29.0 µA with the sequencer as RTL, whose own current is then left out | at most 60 µA | schematic | supply at tt, which stops; the 29.0 µA comes from a one-off copy of the supply deck with the RTL sequencer in place of the kit cells, not kept |
| a1_gain | 78.7 to 79.1 dB at tt, 79.8 to 79.9 dB at slow, 64.0 to 64.5 dB at fast | at least 40 dB | schematic | preamp at each corner |
| autozero_loop_stability | 89.9° at tt and slow, 90.0° at fast | at least 60° | schematic | azloop at each corner |
| cmfb_stability | 13.2° at tt in blanking at vcm 0 (**not met**); at least 53.2° in the other states at tt, and at least 47.3° at slow and fast | at least 45° | schematic | cmfb at each corner |
| bias_startup | 1.19 and 5.73 µs at tt, 1.53 and 6.40 µs at slow, 0.87 and 4.82 µs at fast (1 µs and 100 µs ramps) | at most 10 µs | schematic | startup at each corner |
| offset_loop_gain (own row) | 50.6 to 50.9 dB at tt, 52.6 to 52.7 dB at slow, 35.0 to 35.4 dB at fast | at least 32 dB | schematic | azloop at each corner |

Trip error over 30 mismatch samples, zero-slope reading of the trip bench:

| corner | vcm | mean | sigma | min | max |
|---|---|---|---|---|---|
| tt | 0 | 150 µV | 61 µV | −22 µV | 267 µV |
| tt | 0.3 V | 141 µV | 55 µV | 1 µV | 291 µV |
| slow | 0 | 167 µV | 123 µV | −163 µV | 383 µV |
| slow | 0.3 V | 156 µV | 141 µV | −307 µV | 368 µV |
| fast | 0 | 77 µV | 26 µV | 28 µV | 129 µV |
| fast | 0.3 V | 74 µV | 28 µV | 28 µV | 141 µV |

The trip bench extrapolates two ramp trips to zero slope of A1's output. A static search of the trip point, with SNS held through a whole refresh, agrees with that reading within 5 µV at tt and slow on the present input amplifier and trip deck, while an earlier A1 edit with the edge read at TRIP itself left the zero-slope reading 118 to 181 µV high (Static trip check, "Results"; `make trip-check` on the schematic). The model, the sequencer's sign-off benches and flow, and the drawn core are not built. Every open item is listed in signoff/pending, which `make test` prints through `signoff run`, and the Design failures document in doc/ records each design failure met so far with its cause and fix.

## Simulation cost

Each whole-circuit run is one ngspice process on one core. The times below are the run times of single-threaded runs. The main, trip and delay times come from `signoff sim -j 8 signoff/kiezo.toml main trip delay --corner tt,slow,fast --at vcm=0.3 --samples 2`, eight runs at a time on eight cores. The dvdt times come from the block runs at tt (`signoff sim -j 8 ... autozero dvdt supply azloop preamp cmfb startup --corner tt`) and at slow and fast (`signoff sim -j 6 ... main autozero dvdt delay cmfb --corner slow,fast`), which shared the cores with other runs, so they may read slightly high.

| deck | tt | slow | fast |
|---|---|---|---|
| main (76 µs) | 13 to 14 s | 12 to 13 s | 13 to 14 s |
| trip (144.5 µs) | 24 s | 23 s | 24 s |
| delay (43 µs) | 8 s | 8 s | 8 to 10 s |
| dvdt (125 µs) | 22 s | 24 s | 26 s |

Every whole-circuit run took about 100 s as first landed, because the sequencer's XSPICE co-simulation makes ngspice cut trtol from 7 to 1, and gear integration with reltol 1e-4 was set on top. The configuration now sets `xtrtol=7` with the default tolerances, which gave the same trip points within a few µV (Design failures, "Whole-circuit runs were four times too slow"). The supply deck, with the sequencer as kit cells, costs about 3 s per simulated µs and stops before its end, so it is over the 40 s ceiling and listed in signoff/pending. `bash .ci/run` on a clean clone took 10 min 52 s of wall time on eight cores (81 core-minutes), almost all of it in `signoff run`.

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. You also need ngspice 45 with d_cosim and Icarus, xschem, Yosys with read_slang, Python 3 and the IHP SG13G2 PDK under PDK_ROOT.

## Use

    make sim       # whole circuit at typical: sampling, comparison and a trip
    make corners   # main at tt, slow and fast, both common-mode ends
    make mc        # trip at tt, slow and fast, both common-mode ends, over 30 fixed-seed mismatch samples; prints each error, mean and sigma
    make trip-check # static search of the trip point against the trip bench at tt and slow, side by side
    make crossings # shortest bench of each block at five supply, temperature and process crossings (doc/crossings.rst)
    make test      # unit tests, build, sequencer testbench, then signoff run
