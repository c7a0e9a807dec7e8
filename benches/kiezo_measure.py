#!/usr/bin/env python3
# kiezo bench measurements

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_keyed(path):
    """Read 'key value [value ...]' lines into a dict of float lists."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) < 2:
                raise MeasureError(f"{path}:{number}: no value after {words[0]}")
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            values.setdefault(words[0], []).append(numbers)
    return values


def need(values, key, count=1, path="input"):
    if key not in values:
        raise MeasureError(f"{path}: no {key}")
    rows = values[key]
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} lines of {key}, expected {count}")
    return rows


def read_wave(path, columns=2):
    """Read an ngspice wrdata file: time and value pairs, the first pair's time taken."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    times, traces = [], [[] for _ in range(columns - 1)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) < 2 * (columns - 1):
                raise MeasureError(f"{path}:{number}: {len(words)} columns")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: not finite")
            times.append(numbers[0])
            for index in range(columns - 1):
                traces[index].append(numbers[2 * index + 1])
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} samples")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, traces


def zero_slope_trip(points):
    """Trip point extrapolated to zero slope of the amplifier output.

    Each point is (input at the trip edge, slope of the amplifier's
    differential output at that edge). For a single pole the input at
    the edge is the static trip point plus a term proportional to the
    output slope, whatever the output did before (clipping included).
    """
    if len(points) != 2:
        raise MeasureError(f"need two trip points, got {len(points)}")
    (v1, s1), (v2, s2) = sorted(points, key=lambda point: point[1])
    if s1 <= 0 or s2 <= 0:
        raise MeasureError(f"output slope at a rising trip must be positive: {s1:g}, {s2:g}")
    if s2 - s1 < 0.05 * s2:
        raise MeasureError(f"slopes {s1:g} and {s2:g} too close to extrapolate")
    if v2 < v1:
        raise MeasureError(f"the faster edge tripped lower ({v2:g} < {v1:g})")
    return v1 - s1 * (v2 - v1) / (s2 - s1)


def check_trip_edge(level, time, ramp, refresh_end, refresh):
    """Refuse an edge near either end of its ramp or outside the last quarter of its refresh."""
    low, high = ramp
    if not low < high:
        raise MeasureError(f"ramp {low:g} to {high:g} is empty")
    margin = 0.05 * (high - low)
    if not low + margin <= level <= high - margin:
        raise MeasureError(f"trip at {level:g} V is not inside the ramp {low:g} to {high:g} V with room to spare")
    if not refresh_end - refresh / 4 <= time <= refresh_end:
        raise MeasureError(f"trip at {time:g} s is not in the last quarter of the refresh ending at {refresh_end:g} s")


def final_value(times, values, start):
    """Samples from start on, and their mean over the last 5% of the record."""
    window = [(t, y) for t, y in zip(times, values) if t >= start]
    if len(window) < 10:
        raise MeasureError("too few samples after the start")
    span = window[-1][0] - start
    tail = [y for t, y in window if t >= window[-1][0] - 0.05 * span]
    return window, sum(tail) / len(tail)


def last_outside(window, start, final, band):
    """Time from start to the last sample outside band of final."""
    last_out = start
    for t, y in window:
        if abs(y - final) > band:
            last_out = t
    return last_out - start


def settled_early(window, start, settle):
    """Whether a settling time leaves the last 20% of the record to show the final value."""
    return start + settle <= window[-1][0] - 0.2 * (window[-1][0] - start)


def time_inside(window, start, final, band):
    """Time from start until the samples stay within band of final."""
    settle = last_outside(window, start, final, band)
    if not settled_early(window, start, settle):
        raise MeasureError("not settled within the first 80% of the record")
    return settle


def settle_time(times, values, start, fraction, least_step):
    """Time from start until values stay within fraction of the step from their final value."""
    window, final = final_value(times, values, start)
    step = final - window[0][1]
    if abs(step) < least_step:
        raise MeasureError(f"step of {step:g} is under {least_step:g}")
    return time_inside(window, start, final, fraction * abs(step)), step


def settle_to_final(times, values, start, fraction, least_value):
    """Time from start until values stay within fraction of their own final value."""
    window, final = final_value(times, values, start)
    if abs(final) < least_value:
        raise MeasureError(f"final value {final:g} is under {least_value:g}")
    return time_inside(window, start, final, fraction * abs(final)), final


def input_referred_droop(hold_zero, hold_offset, offset, hold_start, hold_end):
    """Droop of the stored difference, scaled to the input by gm2/gm1."""
    ratio = (hold_offset - hold_zero) / offset
    if ratio <= 1:
        raise MeasureError(f"stored step of {hold_offset - hold_zero:g} V for {offset:g} V gives gm1/gm2 = {ratio:g}")
    return abs(hold_end - hold_start) / ratio, ratio


def rising_edges(times, values, low, high, windows):
    """Count rising edges (low to above high) that start inside any window."""
    if not low < high:
        raise MeasureError("thresholds out of order")
    if not windows:
        raise MeasureError("no windows")
    for first, last in windows:
        if not first < last:
            raise MeasureError(f"window {first:g} to {last:g} is empty")
        if first < times[0] or last > times[-1]:
            raise MeasureError(f"window {first:g} to {last:g} outside the record")
    count, armed = 0, values[0] < low
    for t, y in zip(times, values):
        if y < low:
            armed = True
        elif y > high and armed:
            armed = False
            if any(first <= t <= last for first, last in windows):
                count += 1
    return count


# post-script entries

def trip_from_points(path):
    """Zero-slope trip point and threshold from a trip_points.txt file."""
    values = read_keyed(path)
    threshold = need(values, "threshold", 1, path)[0][0]
    refresh = need(values, "refresh", 1, path)[0][0]
    points = []
    for row in need(values, "point", 2, path):
        if len(row) != 6:
            raise MeasureError(f"{path}: a point needs input, slope, edge time, refresh end and its ramp's start and top")
        level, slope, time, refresh_end, ramp_start, ramp_top = row
        check_trip_edge(level, time, (ramp_start, ramp_top), refresh_end, refresh)
        points.append((level, slope))
    return zero_slope_trip(points), threshold


def post_trip(folder):
    trip, threshold = trip_from_points(os.path.join(folder, "trip_points.txt"))
    print(f"zero_slope_mv = {trip * 1e3:.6f}")
    print(f"error_uv = {(trip - threshold) * 1e6:.3f}")


def settings(folder, name):
    """Lookup of the single-valued keys in a bench's settings file."""
    path = os.path.join(folder, name)
    values = read_keyed(path)
    return lambda key: need(values, key, 1, path)[0][0]


def post_settle(folder):
    get = settings(folder, "settle.txt")
    times, (trace,) = read_wave(os.path.join(folder, "settle.dat"))
    settle, step = settle_time(times, trace, get("start"), get("fraction"), get("least_step"))
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"settle_us = {settle * 1e6:.4f}")


def startup_settle(times, values, start, fraction, least_value):
    """Settling of the bias unit current, with a failing lower bound where the bias does not settle.

    Returns the settling time, the final value and a note, empty for a bias
    that settled. A bias that never starts, or is still moving in the last
    20% of the record, must fail its settling limit with a figure rather
    than leave the row without one.
    """
    window, final = final_value(times, values, start)
    if abs(final) < least_value:
        return times[-1] - start, final, (f"the bias did not start; unit current {abs(final) * 1e6:.4g} uA at "
                                          f"the end, under {least_value * 1e6:.4g} uA, so settle_us is the "
                                          f"record's length, a lower bound")
    settle = last_outside(window, start, final, fraction * abs(final))
    if not settled_early(window, start, settle):
        return settle, final, ("the bias had not settled within the first 80% of the record, so settle_us is "
                               "the last time it stood outside the band, a lower bound")
    return settle, final, ""


def post_startup(folder):
    get = settings(folder, "startup.txt")
    times, (trace,) = read_wave(os.path.join(folder, "unit.dat"))
    settle, final, note = startup_settle(times, trace, get("start"), get("fraction"), get("least_value"))
    if note:
        print(f"note: {note}")
    print(f"unit_ua = {abs(final) * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")


def post_droop(folder):
    get = settings(folder, "droop.txt")
    droop, ratio = input_referred_droop(get("hold_zero"), get("hold_offset"), get("offset"),
                                        get("hold_start"), get("hold_end"))
    print(f"gm1_over_gm2 = {ratio:.3f}")
    print(f"held_uv = {droop * 1e6:.3f}")


def post_edges(folder):
    path = os.path.join(folder, "windows.txt")
    values = read_keyed(path)
    supply = need(values, "supply", 1, path)[0][0]
    windows = values.get("window", [])
    if not windows or any(len(window) != 2 for window in windows):
        raise MeasureError(f"{path}: windows need two times each")
    times, (trace,) = read_wave(os.path.join(folder, "trip.dat"))
    low, high = 0.3 * supply, 0.7 * supply

    # check that each stimulus sits on the event it aims at
    for row in values.get("place", []):
        if len(row) != 3:
            raise MeasureError(f"{path}: place needs measured, planned and tolerance")
        measured, planned, tolerance = row
        if abs(measured - planned) > tolerance:
            raise MeasureError(f"event at {measured:g} s, stimulus planned for {planned:g} s")

    # check the edges that must be there
    for row in values.get("expect", []):
        if len(row) != 3:
            raise MeasureError(f"{path}: expect needs two times and a count")
        found = rising_edges(times, trace, low, high, [(row[0], row[1])])
        if found != int(row[2]):
            raise MeasureError(f"{found} rising edges from {row[0]:g} to {row[1]:g} s, expected {int(row[2])}")

    count = rising_edges(times, trace, low, high, [tuple(w) for w in windows])
    print(f"false_trips = {count}")


ENTRIES = {"trip": post_trip, "settle": post_settle, "startup": post_startup, "droop": post_droop,
           "edges": post_edges}


def main(argv):
    if len(argv) != 2 or argv[1] not in ENTRIES:
        print(f"usage: {argv[0]} {'|'.join(ENTRIES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        ENTRIES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
