#!/usr/bin/env python3
# kiezo model bench

import concurrent.futures
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import kiezo_measure as measure  # noqa: E402
from trip_static import SearchError, add_series_offset, render, run_deck, signoff_environment  # noqa: E402

SERIES_OFFSET = 5e-3
SECOND_OFFSET = -8e-3
REFRESHES = 1000
NOISE_SEED = 1
MOST_JOBS = 2

# many-refresh stimulus: SNS below the threshold, then a ramp through it
RAMP_MARGIN = 2e-3
RAMP_RATE = 200.0
CROSSING_TIME = 51e-6
COMPARISON_START = 7.5e-6

# slow crossings, for the count of extra TRIP edges alone: SNS steps from
# 2 mV below the falling threshold to 100 uV below the rising one 10 us into
# the period, then ramps
SLOW_REFRESHES = 200
SLOW_RATE = 10.0
SLOW_STEP_TIME = 10e-6
SLOW_RAMP_DELAY = 15e-6
SLOW_START_LEVEL = -100e-6
REFRESH_STEP = 50e-9

BLOCKS = {
    "compare": ("model/compare_phase.sp", ("a1_db", "unity_hz", "output_noise_v")),
    "noise": ("model/sample_noise.sp", ("hold_noise_v",)),
    "sample": ("model/sample_phase.sp", ("hold_zero_v", "hold_zero_open_v", "hold_zero_end_v",
                                         "droop_zero_rate_v_per_s", "hold_offset_v", "hold_open_v", "hold_end_v",
                                         "droop_rate_v_per_s", "out_low_v", "out_high_v")),
    "comparator": ("benches/comparator.sp", ("hyst_up_mv", "hyst_dn_mv", "delay_ns")),
    "open_loop": ("model/sample_gain.sp", ("sample_db", "sample_deg", "loop_db", "loop_deg")),
}
TRIP_DECK = "benches/trip.sp"

# Trip deck runs, each with its series offset and the suffix of its figures:
# the offset at which the block runs take the injection and droop, and a
# second one at which no parameter is taken.
TRIP_RUNS = {"trip": (SERIES_OFFSET, ""), "trip_offset": (SECOND_OFFSET, "_offset")}

# sample_gain.sp opens the offset loop at A2's gates on a copy of the core
CORE = "kiezo_core"
OPEN_CORE = "kiezo_core_open"
OPEN_GATES = {"holdp": "GATEP", "holdn": "GATEN"}
FOLDED_NODES = ("fp", "fn")
AUX_AMP = "kiezo_aux_amp"
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")

# The model's testbench repeats these parts of the trip deck: its ramps, its
# reset release and its read-out 0.4 us ahead of each TRIP edge.
TRIP_STIMULUS = (
    "VSNS sense_source 0 PWL(0 {vcm+20m} 49u {vcm+23m} 82u {vcm+26.3m} 82.5u {vcm+20m} "
    "123u {vcm+20m} 123.01u {vcm+23m} 144.5u {vcm+27.3m})",
    "VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})",
    "let first_probe = first_at - 0.4e-6",
    "let second_probe = second_at - 0.4e-6",
    "point $&first_v $&first_slope $&first_at $&first_end 23e-3 26.3e-3",
    "point $&second_v $&second_slope $&second_at $&second_end 23e-3 27.3e-3",
)

# sample_phase.sp timing: the 5 mV series offset steps in as S1 closes for
# the offset sample at 40 us, so A1's output holds no swing to share with the
# hold capacitors, and the loop is timed from the end of that edge. The loop
# settles in tens of nanoseconds at fast.
OFFSET_SAMPLE_START = 40.005e-6

# The two-ramp runs step the model by 1 ns, because the zero-slope reading
# magnifies the ramp's move over one step (4 uV at 200 uV/us and 20 ns).
TRIP_STEP = 1e-9


class ModelError(Exception):
    pass


def check_trip_stimulus(text):
    """Refuse a trip deck whose ramps or read-out differ from the ones the model's testbench repeats."""
    flat = " ".join(text.replace("\n+", " ").split())
    for part in TRIP_STIMULUS:
        if " ".join(part.split()) not in flat:
            raise ModelError(f"the trip deck no longer holds '{part}', which model/kiezo_model_tb.sv repeats")


def read_echoes(path, keys):
    """The last 'name = value' line of each key in an ngspice log."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in keys:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ModelError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    bad = [key for key in keys if not math.isfinite(values[key])]
    if bad:
        raise ModelError(f"{path}: not finite: {', '.join(bad)}")
    return values


def loop_tau(times, values, start, final):
    """Time from start until the step has 1/e of its size left, a single-pole estimate."""
    window = [(t, y) for t, y in zip(times, values) if t >= start]
    if len(window) < 10:
        raise ModelError("too few samples after the loop closes")
    first = window[0][1]
    step = final - first
    if abs(step) < 1e-3:
        raise ModelError(f"hold step of {step:g} V is too small to time")
    for t, y in window:
        if (final - y) / step <= math.exp(-1):
            return t - start
    raise ModelError("the hold never came within 1/e of its final value")


def unfold(lines):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def open_offset_loop(text):
    """The cells with a copy of kiezo_core added whose A2 input gates sit on GATEP and GATEN.

    The copy, kiezo_core_open, takes the two nets as extra ports. Only A2's
    gates move: a MOS device with its gate on a hold node must have its
    drain or source on a folded node, and the schematic core's kiezo_aux_amp
    instance has its two inputs moved. Every other device keeps its nets.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", CORE]]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} definitions of {CORE} in the cells, expected exactly one")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ModelError(f"{CORE} has no .ends")
    block = unfold(lines[starts[0]:ends[0] + 1])
    nets = {word.lower() for line in block for word in line.split()}
    taken = [net for net in OPEN_GATES.values() if net.lower() in nets]
    if taken:
        raise ModelError(f"{CORE} already has a net {taken[0]}")

    # move the gates
    moved = {hold: 0 for hold in OPEN_GATES}
    body = []
    for line in block[1:-1]:
        words = line.split()
        lowered = [word.lower() for word in words]
        if len(words) >= 6 and lowered[0].startswith("x") and lowered[5] in MOS_MODELS and lowered[2] in OPEN_GATES:
            if not {lowered[1], lowered[3]} & set(FOLDED_NODES):
                raise ModelError(f"{words[0]} has its gate on {words[2]} and no terminal on a folded node, "
                                 f"so it is not one of A2's input devices")
            moved[lowered[2]] += 1
            words[2] = OPEN_GATES[lowered[2]]
            line = " ".join(words)
        elif len(words) >= 5 and lowered[0].startswith("x") and lowered[-1] == AUX_AMP:
            if lowered[3:5] != list(OPEN_GATES):
                raise ModelError(f"{words[0]} does not take HOLDP and HOLDN as A2's inputs")
            for index in (3, 4):
                moved[lowered[index]] += 1
                words[index] = OPEN_GATES[lowered[index]]
            line = " ".join(words)
        body.append(line)
    if not moved["holdp"] or moved["holdp"] != moved["holdn"]:
        raise ModelError(f"moved {moved['holdp']} gates off HOLDP and {moved['holdn']} off HOLDN, "
                         f"expected the same count on each and at least one")

    # add the copy after the cells
    ports = block[0].split()
    ports[1] = OPEN_CORE
    settings = [index for index, word in enumerate(ports) if word.lower() == "params:"]
    place = settings[0] if settings else len(ports)
    ports[place:place] = list(OPEN_GATES.values())
    copy = [" ".join(ports)] + body + [f".ends {OPEN_CORE}"]
    return "\n".join([text.rstrip("\n"), "", f"* {CORE} with A2's input gates on ports of their own"] + copy) + "\n"


def open_loop_gains(open_loop):
    """A1's gain while it samples, and gm2/gm1 as the loop gain over it, both at 10 Hz."""
    for name in ("sample_deg", "loop_deg"):
        if abs(open_loop[name]) > 90:
            raise ModelError(f"{name} of {open_loop[name]:g} at 10 Hz: the gain is inverted")
    sample = 10 ** (open_loop["sample_db"] / 20)
    if sample <= 1:
        raise ModelError(f"A1 gain of {open_loop['sample_db']:g} dB while it samples does not amplify")
    return sample, 10 ** (open_loop["loop_db"] / 20) / sample


def hold_line(hold_zero, value_zero, hold_offset, value_offset):
    """Slope and zero-hold value of a term read at the two held levels, no offset and the series offset."""
    if hold_offset - hold_zero < 1e-3:
        raise ModelError(f"held levels {hold_zero:g} and {hold_offset:g} V are too close to give a slope")
    slope = (value_offset - value_zero) / (hold_offset - hold_zero)
    return slope, value_zero - slope * hold_zero


def parameters(compare, noise, sample, comparator, open_loop, tau, offset):
    """Model parameters from the block runs, with the bench's series offset added to Vos1."""
    gain = 10 ** (compare["a1_db"] / 20)
    if gain <= 1:
        raise ModelError(f"A1 gain of {compare['a1_db']:g} dB does not amplify")
    if compare["unity_hz"] <= 0:
        raise ModelError(f"A1 unity frequency of {compare['unity_hz']:g} Hz")
    gain_sample, ratio = open_loop_gains(open_loop)
    stored = sample["hold_offset_v"] - sample["hold_zero_v"]
    if stored <= 0:
        raise ModelError(f"hold moved {stored:g} V for a positive series offset: the loop is not negative")
    if not sample["out_low_v"] < 0 < sample["out_high_v"]:
        raise ModelError(f"output limits {sample['out_low_v']:g} and {sample['out_high_v']:g} V")
    up, down = comparator["hyst_up_mv"] * 1e-3, comparator["hyst_dn_mv"] * 1e-3
    if not down < up:
        raise ModelError(f"comparator thresholds {up:g} and {down:g} V out of order")
    if comparator["delay_ns"] <= 0:
        raise ModelError(f"comparator delay of {comparator['delay_ns']:g} ns")
    if tau <= 0:
        raise ModelError(f"loop time constant of {tau:g} s")
    injection_gain, injection = hold_line(sample["hold_zero_v"], sample["hold_zero_open_v"] - sample["hold_zero_v"],
                                          sample["hold_offset_v"], sample["hold_open_v"] - sample["hold_offset_v"])
    droop_slope, droop_rate = hold_line((sample["hold_zero_open_v"] + sample["hold_zero_end_v"]) / 2,
                                        sample["droop_zero_rate_v_per_s"],
                                        (sample["hold_open_v"] + sample["hold_end_v"]) / 2,
                                        sample["droop_rate_v_per_s"])
    return {
        "a1_gain": gain,
        "a1_gain_sample": gain_sample,
        "a1_tau": gain / (2 * math.pi * compare["unity_hz"]),
        "out_low": sample["out_low_v"],
        "out_high": sample["out_high_v"],
        "loop_tau": tau,
        "gm_ratio": ratio,
        "vos1": sample["hold_zero_v"] * (1 + ratio * gain_sample) / gain_sample + offset,
        "injection": injection,
        "injection_gain": injection_gain,
        "droop_rate": droop_rate,
        "droop_slope": droop_slope,
        "comp_up": up,
        "comp_down": down,
        "comp_delay": comparator["delay_ns"] * 1e-9,
        "noise_sample": ratio * noise["hold_noise_v"],
        "noise_compare": compare["output_noise_v"] / gain,
    }


def stored_step(values, offset):
    """Change of the stored hold difference that the model's loop equation gives for a series offset."""
    gain = values["a1_gain_sample"]
    return gain * offset / (1 + gain * values["gm_ratio"])


def expected_trip(values):
    """Noiseless static trip point of the model just after S1 opens, against the threshold."""
    gain, ratio = values["a1_gain_sample"], values["gm_ratio"]
    sampled = gain * values["vos1"] / (1 + gain * ratio)
    stored = sampled + values["injection"] + values["injection_gain"] * sampled
    return values["comp_up"] / values["a1_gain"] - (values["vos1"] - ratio * stored)


def ramp_plan(values):
    """Start level and delay of a ramp that starts below the falling threshold and crosses the rising one."""
    band = (values["comp_up"] - values["comp_down"]) / values["a1_gain"]
    distance = RAMP_MARGIN + band
    delay = CROSSING_TIME - distance / RAMP_RATE
    if delay < COMPARISON_START:
        raise ModelError(f"a ramp of {distance * 1e3:.3f} mV would start before the comparison")
    return expected_trip(values) - distance, delay


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


def refresh_statistics(path, least_count):
    """Worst, mean and spread of the trip errors over many refreshes, and the extra TRIP edges."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    errors, edges = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 4:
                raise ModelError(f"{path}:{number}: expected period, error, edges and decision time")
            try:
                error, count = float(words[1]), int(words[2])
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(error):
                raise ModelError(f"{path}:{number}: not finite")
            if count < 1:
                raise ModelError(f"{path}:{number}: no TRIP edge in the crossing")
            errors.append(error)
            edges.append(count - 1)
    if len(errors) < least_count:
        raise ModelError(f"{path}: {len(errors)} refreshes, at least {least_count} needed")
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    worst = max(errors, key=abs)
    return {"worst": worst, "mean": mean, "sigma": sigma,
            "extra_edges_mean": sum(edges) / len(edges), "extra_edges_most": max(edges)}


def run_model(folder, parameter_path, arguments):
    """Run the sequencer's RTL around the model in Icarus."""
    result = subprocess.run(["vvp", "-n", "kiezo_model_tb.vvp", f"+kiezo_params={parameter_path}"] + arguments,
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model.log"), "a") as handle:
        handle.write(log)
    if result.returncode != 0 or "FATAL" in log or "error" in log.lower():
        raise ModelError(f"model run failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return log


def main():
    def report(text):
        print(text, flush=True)

    try:
        # read the corner and files from signoff
        folder, header, netlist, corner = signoff_environment()
        root = os.getcwd()
        report(f"model bench at {corner}")

        # write the cells with the offset loop opened at A2's gates
        with open(netlist) as handle:
            open_cells = open_offset_loop(handle.read())
        open_netlist = os.path.join(folder, "open_cells.spice")
        with open(open_netlist, "w") as handle:
            handle.write(open_cells)

        # write the decks
        decks = {}
        for name, (template, _) in BLOCKS.items():
            with open(template) as handle:
                decks[name] = render(handle.read(), header, open_netlist if name == "open_loop" else netlist, root)
        with open(TRIP_DECK) as handle:
            trip_text = handle.read()
        check_trip_stimulus(trip_text)
        for name, (offset, _) in TRIP_RUNS.items():
            decks[name] = render(trip_text, header, netlist, root,
                                 lambda body, offset=offset: add_series_offset(body, offset))

        # run the transistor trip decks first, as the longest, then the blocks
        report(f"running {len(decks)} decks, {MOST_JOBS} at a time")
        order = list(TRIP_RUNS) + list(BLOCKS)
        with concurrent.futures.ThreadPoolExecutor(max_workers=MOST_JOBS) as pool:
            futures = {name: pool.submit(run_deck, os.path.join(folder, name), decks[name], report)
                       for name in order}
            logs = {name: futures[name].result() for name in BLOCKS}
            trip_failures = {name: futures[name].exception() for name in TRIP_RUNS}

        # extract the parameters
        blocks = {name: read_echoes(logs[name], keys) for name, (_, keys) in BLOCKS.items()}
        times, (trace,) = measure.read_wave(os.path.join(folder, "sample", "settle.dat"))
        tau = loop_tau(times, trace, OFFSET_SAMPLE_START, blocks["sample"]["hold_offset_v"])
        stored = blocks["sample"]["hold_offset_v"] - blocks["sample"]["hold_zero_v"]
        held = blocks["sample"]["hold_offset_v"]
        values = parameters(blocks["compare"], blocks["noise"], blocks["sample"], blocks["comparator"],
                            blocks["open_loop"], tau, SERIES_OFFSET)

        # compile the model with the sequencer's RTL
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        sources = [os.path.join(root, "rtl", "kiezo_sequencer.sv"), os.path.join(HERE, "kiezo_model.sv"),
                   os.path.join(HERE, "kiezo_model_tb.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-s", "kiezo_model_tb", "-o", "kiezo_model_tb.vvp"] + sources,
                                cwd=model_folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model does not compile: {result.stderr.strip()}")

        # run many refreshes with the noise estimated from .noise
        # Each ramp starts 2 mV below the model's own noiseless falling
        # threshold and crosses its rising one 51 us into the period, so that
        # the decision falls in the last quarter whatever the parameters are.
        noisy = dict(values, step=REFRESH_STEP, noise_seed=NOISE_SEED)
        write_parameters(os.path.join(model_folder, "noisy.txt"), noisy)
        start_level, ramp_delay = ramp_plan(values)
        report(f"running the model over {REFRESHES} refreshes")
        run_model(model_folder, "noisy.txt",
                  ["+mode=refresh", "+out=refresh_errors.txt", f"+refreshes={REFRESHES}",
                   f"+start_level={start_level:.6e}", f"+ramp_delay={ramp_delay:.6e}",
                   f"+rate={RAMP_RATE:.6e}", f"+sample={REFRESH_STEP:.6e}"])
        statistics = refresh_statistics(os.path.join(model_folder, "refresh_errors.txt"), REFRESHES)

        # count TRIP edges over slow crossings, where A1's noise can toggle TRIP
        low_level = start_level
        slow_start = expected_trip(values) + SLOW_START_LEVEL
        report(f"running the model over {SLOW_REFRESHES} slow crossings")
        run_model(model_folder, "noisy.txt",
                  ["+mode=refresh", "+out=slow_crossings.txt", f"+refreshes={SLOW_REFRESHES}",
                   f"+low_level={low_level:.6e}", f"+step_time={SLOW_STEP_TIME:.6e}",
                   f"+start_level={slow_start:.6e}", f"+ramp_delay={SLOW_RAMP_DELAY:.6e}",
                   f"+rate={SLOW_RATE:.6e}", f"+sample={REFRESH_STEP:.6e}", "+anywhere"])
        slow = refresh_statistics(os.path.join(model_folder, "slow_crossings.txt"), SLOW_REFRESHES)
    except (ModelError, SearchError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # print the parameters and figures
    gain = values["a1_gain"]
    ratio = values["gm_ratio"]
    print(f"a1_db = {20 * math.log10(gain):.3f}")
    print(f"a1_sample_db = {20 * math.log10(values['a1_gain_sample']):.3f}")
    print(f"a1_pole_hz = {1 / (2 * math.pi * values['a1_tau']):.1f}")
    print(f"out_limit_v = {min(-values['out_low'], values['out_high']):.4f}")
    print(f"loop_tau_us = {values['loop_tau'] * 1e6:.4f}")
    print(f"gm_ratio = {ratio:.5f}")
    print(f"stored_step_mv = {stored * 1e3:.4f}")
    print(f"stored_model_mv = {stored_step(values, SERIES_OFFSET) * 1e3:.4f}")
    print(f"vos1_uv = {(values['vos1'] - SERIES_OFFSET) * 1e6:.3f}")
    print(f"injection_uv = {ratio * values['injection'] * 1e6:.3f}")
    print(f"injection_offset_uv = {ratio * (values['injection'] + values['injection_gain'] * held) * 1e6:.3f}")
    print(f"droop_uv = {ratio * values['droop_rate'] * 64e-6 * 1e6:.3f}")
    print(f"droop_offset_uv = {ratio * (values['droop_rate'] + values['droop_slope'] * held) * 64e-6 * 1e6:.3f}")
    print(f"comp_up_mv = {values['comp_up'] * 1e3:.3f}")
    print(f"comp_down_mv = {values['comp_down'] * 1e3:.3f}")
    print(f"comp_delay_ns = {values['comp_delay'] * 1e9:.2f}")
    print(f"noise_sample_uv = {values['noise_sample'] * 1e6:.3f}")
    print(f"noise_compare_uv = {values['noise_compare'] * 1e6:.3f}")
    print(f"refresh_mean_uv = {statistics['mean'] * 1e6:.3f}")
    print(f"refresh_sigma_uv = {statistics['sigma'] * 1e6:.3f}")
    print(f"refresh_worst_uv = {statistics['worst'] * 1e6:.3f}")
    print(f"refresh_trip_uv = {abs(statistics['worst']) * 1e6:.3f}")
    print(f"extra_edges_per_crossing = {statistics['extra_edges_mean']:.4f}")
    print(f"extra_edges_most = {statistics['extra_edges_most']}")
    print(f"slow_extra_edges_per_crossing = {slow['extra_edges_mean']:.4f}")
    print(f"slow_extra_edges_most = {slow['extra_edges_most']}", flush=True)

    # run the two ramps without noise at each series offset, as the
    # transistors ran them, and compare
    # A comparison that fails leaves its match unprinted, which fails its
    # row, and keeps the model's own figures above for the rows that judge them.
    for name, (offset, suffix) in TRIP_RUNS.items():
        try:
            quiet = dict(values, vos1=values["vos1"] - SERIES_OFFSET + offset, noise_sample=0.0, noise_compare=0.0,
                         step=TRIP_STEP)
            write_parameters(os.path.join(model_folder, f"quiet_{name}.txt"), quiet)
            report(f"running the model on the two ramps, {offset * 1e3:+g} mV in series")
            run_model(model_folder, f"quiet_{name}.txt",
                      ["+mode=trip", f"+out=points_{name}.txt", f"+sample={TRIP_STEP:.6e}"])
            model, threshold = measure.trip_from_points(os.path.join(model_folder, f"points_{name}.txt"))
            print(f"model_trip{suffix}_uv = {(model - threshold) * 1e6:.3f}", flush=True)
            if trip_failures[name] is not None:
                raise trip_failures[name]
            transistor, _ = measure.trip_from_points(os.path.join(folder, name, "trip_points.txt"))
        except (ModelError, SearchError, measure.MeasureError, OSError) as error:
            print(f"model bench: no trip{suffix} match, the two-ramp comparison at {offset * 1e3:+g} mV failed: "
                  f"{error}", file=sys.stderr)
            continue
        print(f"transistor_trip{suffix}_uv = {(transistor - threshold) * 1e6:.3f}")
        print(f"trip_match{suffix}_uv = {abs(model - transistor) * 1e6:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
