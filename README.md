# kiezo

kiezo is an auto-zeroed over-current comparator for the low-side current sense of a core-rail power stage, on IHP SG13G2 sg13_lv transistors. It raises TRIP when SNS rises 25 mV above its zero (REF), within ±0.5 mV and without trim, from 1.08 V to 1.32 V and 0 °C to 105 °C. Its input offset is cancelled by closed-loop offset storage. An auxiliary amplifier injects current into the input amplifier's folded nodes, and its 2 pF hold capacitors sit outside the signal path.

```
SNS --10k--+-- S2 --+-- INP  input amp A1  OUTP -- S3 -- comparator -- AND2 -- TRIP
REF --10k--+-- S2 --+-- INN  (folded cascode) OUTN     (+-10 mV hys)   READY -^
           +-- dummy         FP FN <-- aux amp A2 <-- HOLDP/HOLDN (2 pF) <-- S1 T-switch
bias: beta multiplier with start-up; sequencer: CLK, RST_N, REFRESH[1:0] -> S1, S2, S3, BLANK, READY
```

## Results

| row | figure | limit | run | source |
|---|---|---|---|---|
| main_tt | 25.152 mV | 24.5 to 25.5 mV | `signoff sim signoff/kiezo.toml main --corner tt` | schematic |
| main_corners, tt only | 25.149 mV (vcm 0), 25.152 mV (vcm 0.3 V) | 24.5 to 25.5 mV | the same run | schematic |
| autozero_loop_stability, tt only | 89.9° | at least 60° | `signoff sim signoff/kiezo.toml azloop --corner tt` | schematic |
| offset_loop_gain, tt only | 51.2 dB (vcm 0), 51.7 dB (vcm 0.3 V) | at least 32 dB | the same run | schematic |

Every other row is open and listed in signoff/pending. The whole-circuit main run (76 µs) took about 58 s of one core at tt, which is over the 40 s ceiling. Slow and fast have not been timed.

## Tools

You need the `signoff` command, the project's sign-off tool. Only a last line of SIGNOFF PASS is signed off. You also need ngspice with d_cosim and Icarus, xschem, Yosys and the IHP SG13G2 PDK under PDK_ROOT.

## Use

    make sim     # whole circuit at typical: sampling, comparison and a trip
    make test    # unit tests, build, then signoff run on signoff/kiezo.toml
