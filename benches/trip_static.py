#!/usr/bin/env python3
# kiezo static trip search

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

THRESHOLD = 25e-3
MOST_JOBS = 2
POINT_KEYS = ("half", "ready_at", "refresh_end", "read_at", "trip", "sense")
LOG_FAULTS = ("error", "failed!", "timestep too small", "aborted", "fatal")


class SearchError(Exception):
    pass


def read_point(path):
    """Read the reading that one static run hands to the search."""
    if not os.path.isfile(path):
        raise SearchError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in POINT_KEYS:
                raise SearchError(f"{path}:{number}: not a reading: {line.strip()}")
            if words[0] in values:
                raise SearchError(f"{path}:{number}: {words[0]} given twice")
            try:
                value = float(words[1])
            except ValueError:
                raise SearchError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value):
                raise SearchError(f"{path}:{number}: not finite: {line.strip()}")
            values[words[0]] = value
    missing = [key for key in POINT_KEYS if key not in values]
    if missing:
        raise SearchError(f"{path}: no {', '.join(missing)}")
    return values


def tripped(point, level):
    """Whether TRIP stood high at the end of the refresh, from one run's reading."""
    supply = 2 * point["half"]
    if supply <= 0:
        raise SearchError(f"supply of {supply:g} V")
    if abs(point["sense"] - level) > 1e-6:
        raise SearchError(f"SNS stood {point['sense'] * 1e3:.6f} mV above the zero, {level * 1e3:.6f} mV was set")
    if not point["ready_at"] < point["read_at"] < point["refresh_end"]:
        raise SearchError(f"READY at {point['ready_at']:g} s is not ahead of the reading at {point['read_at']:g} s "
                          f"before the refresh end at {point['refresh_end']:g} s")
    if point["trip"] > 0.7 * supply:
        return True
    if point["trip"] < 0.3 * supply:
        return False
    raise SearchError(f"TRIP undecided at {point['trip']:.3f} V of {supply:.3f} V")


def round_count(low, high, resolution, jobs):
    """Rounds of jobs levels each that narrow the bracket to the resolution."""
    if not low < high:
        raise SearchError(f"bracket {low:g} to {high:g} is empty")
    if resolution <= 0:
        raise SearchError(f"resolution {resolution:g} is not positive")
    if not 1 <= jobs <= MOST_JOBS:
        raise SearchError(f"{jobs} runs at once, at most {MOST_JOBS} allowed")
    rounds, span = 0, high - low
    while span > resolution:
        span /= jobs + 1
        rounds += 1
    return rounds


def probe_levels(low, high, jobs):
    return [low + (high - low) * index / (jobs + 1) for index in range(1, jobs + 1)]


def narrow(low, high, levels, outcomes):
    """The new bracket from the outcomes at levels inside it, in ascending order."""
    first_trip = len(outcomes)
    for index, outcome in enumerate(outcomes):
        if outcome:
            first_trip = index
            break
    if not all(outcomes[first_trip:]):
        shown = ", ".join(f"{level * 1e3:.5f} mV {'tripped' if outcome else 'untripped'}"
                          for level, outcome in zip(levels, outcomes))
        raise SearchError(f"trip is not monotonic in the level: {shown}")
    new_low = levels[first_trip - 1] if first_trip > 0 else low
    new_high = levels[first_trip] if first_trip < len(levels) else high
    return new_low, new_high


def search(run, low, high, resolution, jobs, report=print):
    """Bracket the static trip point by a fixed count of rounds.

    run(levels, label) returns whether each level tripped. Each round
    probes jobs levels at once and keeps the part of the bracket between
    the highest untripped and the lowest tripped level.
    """
    rounds = round_count(low, high, resolution, jobs)
    report(f"bracket {low * 1e3:.5f} to {high * 1e3:.5f} mV, {rounds} rounds of {jobs} levels")

    # check the bracket
    at_low, at_high = run([low, high], "bracket")
    if at_low:
        raise SearchError(f"tripped at the low end of the bracket, {low * 1e3:.5f} mV")
    if not at_high:
        raise SearchError(f"not tripped at the high end of the bracket, {high * 1e3:.5f} mV")

    # narrow the bracket
    for number in range(1, rounds + 1):
        levels = probe_levels(low, high, jobs)
        outcomes = run(levels, f"round{number}")
        low, high = narrow(low, high, levels, outcomes)
        report(f"round {number} of {rounds}: {low * 1e3:.5f} to {high * 1e3:.5f} mV")
    return low, high


def inline_includes(text, root, depth=0):
    """Expand .include lines that name files under $ROOT, and $ROOT itself."""
    if depth > 4:
        raise SearchError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include" and "$ROOT" in line:
            path = words[1].strip().strip('"').replace("$ROOT", root)
            if not os.path.isfile(path):
                raise SearchError(f"{path}: missing")
            with open(path) as handle:
                lines.append(inline_includes(handle.read(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines)


def build_deck(template, header, netlist, level, root):
    """A deck for one level: title, the corner's header, the cells, the level and the template's body."""
    title, _, body = template.partition("\n")
    if not re.search(r"\{[^}]*\blevel\b[^}]*\}", body):
        raise SearchError("the template does not use {level}")
    for line in body.splitlines():
        words = line.lower().split()
        if words and words[0] == ".param" and any(word.startswith(("level=", "vcm=")) for word in words[1:]):
            raise SearchError(f"the template sets a parameter that the header or the search sets: {line.strip()}")
    return "\n".join([f"* {title.strip()}", header.rstrip(), f".include {netlist}",
                      f".param level={level:.9e}", inline_includes(body, root), ""])


def log_faults(path):
    """Lines of an ngspice log that void its run."""
    if not os.path.isfile(path):
        return [f"{path}: missing"]
    with open(path, errors="replace") as handle:
        return [line.strip() for line in handle if any(fault in line.lower() for fault in LOG_FAULTS)]


def add_series_offset(text, offset):
    """Put a voltage source in series with A1's positive input inside kiezo_analog."""
    pattern = re.compile(r"^(XCORE\s+VDDA\s+VSSA\s+)INP(\s+INN\s.*)$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SearchError(f"{len(found)} core instances with INP on A1's input, expected exactly one")
    return pattern.sub(lambda match: f"{match.group(1)}INP_SERIES{match.group(2)}\n"
                                     f"VSERIES INP_SERIES INP {offset:.6e}", text)


def restate_parameters(body, header):
    """Repeat the header's .param lines ahead of the body's .end."""
    parameters = [line for line in header.splitlines() if line.lower().startswith(".param")]
    lines = body.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SearchError("the deck has no .end line")
    return "\n".join(lines[:ends[-1]] + parameters + lines[ends[-1]:])


def render(template, header, netlist, root, edit=None):
    """A deck: title, the corner's header, the cells, and the template's body with its includes."""
    title, _, body = template.partition("\n")
    body = inline_includes(body, root)
    if edit:
        body = edit(body)

    # ngspice keeps the last .param of a name, and the templates set their
    # own vcm, so the header's values are given again after the body
    body = restate_parameters(body, header)
    return "\n".join([f"* {title.strip()}", header.rstrip(), f".include {netlist}", body, ""])


def run_deck(folder, text, report):
    """Run one deck on one thread in its own folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    spiceinit = os.path.join(os.path.dirname(folder), ".spiceinit")
    if os.path.isfile(spiceinit):
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SearchError(f"ngspice exited with {result.returncode}, see {log_path}")
    faults = log_faults(log_path)
    if faults:
        raise SearchError(f"run voided by its log ({log_path}): {faults[0]}")
    report(f"  {os.path.basename(folder)} done")
    return log_path


class Simulator:
    """Runs one ngspice process for each level, jobs at a time."""

    def __init__(self, template, header, netlist, root, folder, jobs, report=print):
        self.template, self.header, self.netlist = template, header, netlist
        self.root, self.folder, self.jobs, self.report = root, folder, jobs, report

    def one(self, level, label):
        folder = os.path.join(self.folder, f"{label}_{level * 1e6:.3f}uV")
        os.makedirs(folder, exist_ok=True)
        point_path = os.path.join(folder, "static_point.txt")
        if os.path.exists(point_path):
            os.remove(point_path)
        with open(os.path.join(folder, "static.sp"), "w") as handle:
            handle.write(build_deck(self.template, self.header, self.netlist, level, self.root))

        # run ngspice on one thread
        log_path = os.path.join(folder, "ngspice.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", "static.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        if result.returncode != 0:
            raise SearchError(f"ngspice exited with {result.returncode} at {level * 1e3:.5f} mV, see {log_path}")
        faults = log_faults(log_path)
        if faults:
            raise SearchError(f"run at {level * 1e3:.5f} mV voided by its log ({log_path}): {faults[0]}")
        point = read_point(point_path)
        outcome = tripped(point, level)
        self.report(f"  {level * 1e3:.5f} mV: {'tripped' if outcome else 'untripped'}, "
                    f"TRIP {point['trip']:.3f} V at {point['read_at'] * 1e6:.3f} us")
        return outcome

    def __call__(self, levels, label):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.one, level, label) for level in levels]
            return [future.result() for future in futures]


def signoff_environment():
    """Run folder, corner header text, cell netlist and corner that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SearchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise SearchError(f"{name} names no file: {os.environ[name]}")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return os.environ["SIGNOFF_DIR"], header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"]


def main(argv):
    parser = argparse.ArgumentParser(description="static search of the rising trip point")
    parser.add_argument("--template", default="benches/trip_static.sp")
    parser.add_argument("--low-mv", type=float, default=24.5)
    parser.add_argument("--high-mv", type=float, default=26.0)
    parser.add_argument("--resolution-uv", type=float, default=10.0)
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    args = parser.parse_args(argv[1:])

    def report(text):
        print(text, flush=True)

    try:
        # read the corner and files from signoff
        folder, header, netlist, corner = signoff_environment()
        if not os.path.isfile(args.template):
            raise SearchError(f"{args.template}: missing")
        with open(args.template) as handle:
            template = handle.read()

        report(f"static trip search at {corner} vcm {os.environ.get('SIGNOFF_VCM', 'unset')}")
        simulator = Simulator(template, header, netlist, os.getcwd(),
                              os.path.join(folder, "levels"), args.jobs, report)
        low, high = search(simulator, args.low_mv * 1e-3, args.high_mv * 1e-3, args.resolution_uv * 1e-6,
                           args.jobs, report)
    except SearchError as error:
        print(f"static trip search failed: {error}", file=sys.stderr)
        return 1

    # print the figures
    static = (low + high) / 2
    print(f"static_mv = {static * 1e3:.5f}")
    print(f"static_error_uv = {(static - THRESHOLD) * 1e6:.2f}")
    print(f"static_span_uv = {(high - low) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
