#!/usr/bin/env python3
# kiezo offset range bench

import concurrent.futures
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import kiezo_measure as measure  # noqa: E402
from trip_static import SearchError, add_series_offset, render, run_deck, signoff_environment  # noqa: E402

SERIES_MV = 8.0
TRIP_DECK = "benches/trip.sp"
POLARITIES = (("plus", 1), ("minus", -1))


def series_offset(environment):
    """Size of the series source in volts, from series_mv when signoff sets it."""
    text = environment.get("SIGNOFF_SERIES_MV")
    if text is None:
        return SERIES_MV * 1e-3
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"series_mv is not a number: '{text}'")
    if not math.isfinite(value) or value <= 0:
        raise SearchError(f"series_mv of {text}, a positive size in mV is needed")
    return value * 1e-3


def offset_decks(template, header, netlist, root, offset):
    """The trip deck with the series source at +offset and at -offset."""
    return {name: render(template, header, netlist, root,
                         lambda body, sign=sign: add_series_offset(body, sign * offset))
            for name, sign in POLARITIES}


def trip_error(folder):
    """Zero-slope trip point minus the threshold, from one run's trip_points.txt."""
    trip, threshold = measure.trip_from_points(os.path.join(folder, "trip_points.txt"))
    return trip - threshold


def offset_range(plus, minus):
    return max(abs(plus), abs(minus))


def main():
    def report(text):
        print(text, flush=True)

    try:
        # read the corner, files and series size from signoff
        folder, header, netlist, corner = signoff_environment()
        offset = series_offset(os.environ)
        report(f"offset range bench at {corner} vcm {os.environ.get('SIGNOFF_VCM', 'unset')}, "
               f"series source {offset * 1e3:g} mV")

        # write both decks
        with open(TRIP_DECK) as handle:
            decks = offset_decks(handle.read(), header, netlist, os.getcwd(), offset)

        # clear old readings so that a failed echo cannot pass one off
        for name in decks:
            stale = os.path.join(folder, name, "trip_points.txt")
            if os.path.exists(stale):
                os.remove(stale)

        # run both polarities at once
        report(f"running {len(decks)} trip decks at once")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            futures = {name: pool.submit(run_deck, os.path.join(folder, name), text, report)
                       for name, text in decks.items()}
            failures = [f"{name}: {futures[name].exception()}" for name in decks
                        if futures[name].exception() is not None]
        if failures:
            raise SearchError("; ".join(failures))

        # read both trip errors
        errors = {name: trip_error(os.path.join(folder, name)) for name in decks}
    except (SearchError, measure.MeasureError, OSError) as error:
        print(f"offset range bench failed: {error}", file=sys.stderr)
        return 1

    # print the figures
    print(f"trip_plus_uv = {errors['plus'] * 1e6:.3f}")
    print(f"trip_minus_uv = {errors['minus'] * 1e6:.3f}")
    print(f"offset_range_uv = {offset_range(errors['plus'], errors['minus']) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
