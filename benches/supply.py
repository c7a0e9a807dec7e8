#!/usr/bin/env python3
# kiezo supply bench

import concurrent.futures
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from trip_static import SearchError, log_faults, render, signoff_environment  # noqa: E402

DECKS = {"analog": "benches/supply_analog.sp", "logic": "benches/supply_logic.sp"}
ECHOES = {
    "analog": ("supply_v", "start_us", "period_us", "vdda_ua", "vddd_ua", "unit_low_ua", "unit_high_ua",
               "trip_high_v", "cm_offset_mv", "step_us", "trip_us"),
    "logic": ("supply_v", "start_us", "period_us", "logic_ua"),
}

REFRESH_US = 64.0
REFRESH_TOLERANCE_US = 0.01
START_MATCH_US = 0.25

# bias unit current of a working circuit, from the startup bench on the
# extracted core; the refresh must keep it within UNIT_SPAN of these
UNIT_UA = {"tt": 1.04, "slow": 0.77, "fast": 1.63}
UNIT_SPAN = 0.35

CM_LIMIT_MV = 100.0
TRIP_DELAY_US = 1.0


class SupplyError(Exception):
    pass


def read_echoes(path, keys):
    """The last 'name = value' of each key in an ngspice log."""
    if not os.path.isfile(path):
        raise SupplyError(f"{path}: missing")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
            if match and match.group(1) in keys:
                found[match.group(1)] = match.group(2)
    values = {}
    for key in keys:
        if not found.get(key):
            raise SupplyError(f"{path}: no {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise SupplyError(f"{path}: {key} is not a number: {found[key]}")
        if not math.isfinite(value):
            raise SupplyError(f"{path}: {key} is not finite")
        values[key] = value
    return values


def check_refresh(name, values):
    """Refuse a run whose S1 did not open again exactly one refresh later."""
    if abs(values["period_us"] - REFRESH_US) > REFRESH_TOLERANCE_US:
        raise SupplyError(f"{name}: S1 opened {values['period_us']:g} us apart, not once per {REFRESH_US:g} us")


def check_same_refresh(analog, logic):
    """Refuse two windows that do not start on the same clock cycle."""
    gap = abs(analog["start_us"] - logic["start_us"])
    if gap > START_MATCH_US:
        raise SupplyError(f"the two windows start {gap:.3f} us apart, at {analog['start_us']:.3f} "
                          f"and {logic['start_us']:.3f} us")


def unit_window(corner):
    """Lowest and highest bias unit current in uA that a working circuit shows at the corner."""
    if corner not in UNIT_UA:
        raise SupplyError(f"no unit-current window for corner {corner}")
    nominal = UNIT_UA[corner]
    return nominal * (1 - UNIT_SPAN), nominal * (1 + UNIT_SPAN)


def check_working(values, corner):
    """Problems that show the analog part not working through the refresh, empty if none."""
    problems = []
    low, high = unit_window(corner)
    if values["unit_low_ua"] < low or values["unit_high_ua"] > high:
        problems.append(f"bias unit current {values['unit_low_ua']:.3f} to {values['unit_high_ua']:.3f} uA, "
                        f"outside {low:.3f} to {high:.3f} uA at {corner}")
    if abs(values["cm_offset_mv"]) > CM_LIMIT_MV:
        problems.append(f"A1's output common mode {values['cm_offset_mv']:.1f} mV from VCMO as the refresh ends, "
                        f"more than {CM_LIMIT_MV:g} mV")
    supply = 2 * values["supply_v"]
    if values["trip_high_v"] > 0.3 * supply:
        problems.append(f"TRIP reached {values['trip_high_v']:.3f} V in the refresh with SNS below the threshold")
    end = values["start_us"] + REFRESH_US
    if values["step_us"] < end:
        problems.append(f"SNS stepped at {values['step_us']:.3f} us, inside the refresh that ends at {end:.3f} us")
    delay = values["trip_us"] - values["step_us"]
    if not 0 < delay <= TRIP_DELAY_US:
        problems.append(f"TRIP rose {delay:.3f} us after SNS stepped above the threshold, "
                        f"not within {TRIP_DELAY_US:g} us")
    return problems


def figures(analog, logic):
    """Mean currents over the refresh, in uA."""
    analog_ua = analog["vdda_ua"] + analog["vddd_ua"]
    return {"analog_ua": analog_ua, "logic_ua": logic["logic_ua"], "idd_ua": analog_ua + logic["logic_ua"]}


def run_deck(folder, text):
    """Run one deck in its own folder on one thread, and return its log and user CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise SupplyError(f"ngspice exited with {process.returncode}, see {log_path}")
    faults = log_faults(log_path)
    if faults:
        raise SupplyError(f"run voided by its log ({log_path}): {faults[0]}")
    return log_path, usage.ru_utime


def main():
    def report(text):
        print(text, flush=True)

    try:
        # read the corner and files from signoff
        folder, header, netlist, corner = signoff_environment()
        root = os.getcwd()
        report(f"supply bench at {corner}")
        unit_window(corner)

        # write both decks, and clear old logs so that a failed run cannot pass one off
        decks = {}
        for name, path in DECKS.items():
            with open(path) as handle:
                decks[name] = render(handle.read(), header, netlist, root)
            stale = os.path.join(folder, name, "run.log")
            if os.path.exists(stale):
                os.remove(stale)

        # run both decks at once
        spiceinit = os.path.join(os.path.dirname(folder), ".spiceinit")
        report(f"running {len(decks)} decks at once")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            futures = {}
            for name, text in decks.items():
                run_folder = os.path.join(folder, name)
                os.makedirs(run_folder, exist_ok=True)
                if os.path.isfile(spiceinit):
                    with open(spiceinit) as source, open(os.path.join(run_folder, ".spiceinit"), "w") as target:
                        target.write(source.read())
                futures[name] = pool.submit(run_deck, run_folder, text)
            failures = [f"{name}: {futures[name].exception()}" for name in decks
                        if futures[name].exception() is not None]
        if failures:
            raise SupplyError("; ".join(failures))
        for name in decks:
            log_path, seconds = futures[name].result()
            report(f"{name} deck done in {seconds:.1f} s of one core")

        # read and check both runs
        values = {name: read_echoes(futures[name].result()[0], ECHOES[name]) for name in decks}
        for name in decks:
            check_refresh(name, values[name])
        check_same_refresh(values["analog"], values["logic"])
        problems = check_working(values["analog"], corner)
        if problems:
            raise SupplyError("the circuit is not working: " + "; ".join(problems))
        result = figures(values["analog"], values["logic"])
    except (SupplyError, SearchError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1

    # print the figures
    analog = values["analog"]
    print(f"vdda_ua = {analog['vdda_ua']:.4f}")
    print(f"analog_vddd_ua = {analog['vddd_ua']:.4f}")
    print(f"unit_low_ua = {analog['unit_low_ua']:.4f}")
    print(f"unit_high_ua = {analog['unit_high_ua']:.4f}")
    print(f"cm_offset_mv = {analog['cm_offset_mv']:.2f}")
    print(f"trip_delay_us = {analog['trip_us'] - analog['step_us']:.4f}")
    print(f"analog_ua = {result['analog_ua']:.4f}")
    print(f"logic_ua = {result['logic_ua']:.4f}")
    print(f"idd_ua = {result['idd_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
