#!/usr/bin/env python3
# Trip figure summaries

import argparse
import math
import os
import re
import sys

FOLDER = re.compile(r"^(?P<corner>[a-z]+)_vcm_(?P<vcm>-?[0-9.]+(?:e-?[0-9]+)?)(?:_sample_(?P<sample>[0-9]+))?$")


class SummaryError(Exception):
    pass


def run_folders(bench_folder):
    """Run folders of one bench in a signoff sim output, keyed by corner, vcm and sample."""
    if not os.path.isdir(bench_folder):
        raise SummaryError(f"{bench_folder}: missing")
    folders = {}
    for name in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, name)
        if not os.path.isdir(path):
            continue
        match = FOLDER.match(name)
        if not match:
            raise SummaryError(f"{path}: not a run folder of the form CORNER_vcm_V[_sample_N]")
        sample = int(match["sample"]) if match["sample"] else None
        key = (match["corner"], round(float(match["vcm"]), 9), sample)
        if key in folders:
            raise SummaryError(f"{path}: a second run of {folders[key]}")
        folders[key] = path
    return folders


def read_figure(path, name):
    """The one value printed as 'name = number' in a run's log."""
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found.append(match[1])
    if len(found) != 1:
        raise SummaryError(f"{path}: {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise SummaryError(f"{path}: {name} is not a number: {found[0]}")
    if not math.isfinite(value):
        raise SummaryError(f"{path}: {name} is not finite: {found[0]}")
    return value


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff states a sigma."""
    if len(values) < 2:
        raise SummaryError(f"{len(values)} values give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def nominal_figure(folders, corner, vcm, log, name):
    key = (corner, round(vcm, 9), None)
    if key not in folders:
        raise SummaryError(f"no nominal run at {corner} vcm {vcm:g}")
    return read_figure(os.path.join(folders[key], log), name)


def sample_figures(folders, corner, vcm, samples, log, name):
    """The figure of every sample 1 to samples at one corner and vcm; a missing or extra sample fails."""
    found = sorted(sample for (c, v, sample) in folders if c == corner and v == round(vcm, 9) and sample)
    expected = list(range(1, samples + 1))
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise SummaryError(f"{corner} vcm {vcm:g}: samples missing {missing or 'none'}, unexpected {extra or 'none'}")
    return [read_figure(os.path.join(folders[(corner, round(vcm, 9), sample)], log), name) for sample in expected]


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}")


def compare(args):
    static = run_folders(os.path.join(args.static, "spec", "tripcheck"))
    ramp = run_folders(os.path.join(args.trip, "spec", "trip"))
    rows = []
    for corner in args.corners.split(","):
        for vcm in args.vcm:
            static_mv = nominal_figure(static, corner, vcm, "command.log", "static_mv")
            zero_slope_mv = nominal_figure(ramp, corner, vcm, "post.log", "zero_slope_mv")
            rows.append((corner, vcm, static_mv, zero_slope_mv, (zero_slope_mv - static_mv) * 1e3))

    # print the table
    print("rising trip point, static search against the trip bench's zero-slope reading")
    print(f"{'corner':<8}{'vcm (V)':>8}{'static (mV)':>14}{'zero slope (mV)':>18}{'difference (uV)':>18}")
    for corner, vcm, static_mv, zero_slope_mv, difference in rows:
        print(f"{corner:<8}{vcm:>8g}{static_mv:>14.5f}{zero_slope_mv:>18.5f}{difference:>18.1f}")

    # judge the agreement
    apart = [row for row in rows if abs(row[4]) > args.agree_uv]
    if apart:
        where = ", ".join(f"{corner} vcm {vcm:g} ({difference:+.1f} uV)" for corner, vcm, _, _, difference in apart)
        print(f"the two readings differ by more than {args.agree_uv:g} uV at {where}", file=sys.stderr)
        return 1
    print(f"the two readings agree within {args.agree_uv:g} uV")
    return 0


def monte_carlo(args):
    folders = run_folders(os.path.join(args.out, "spec", "trip"))
    table = []
    for corner in args.corners.split(","):
        for vcm in args.vcm:
            errors = sample_figures(folders, corner, vcm, args.samples, "post.log", "error_uv")
            mean, sigma = mean_sigma(errors)
            table.append((corner, vcm, mean, sigma, min(errors), max(errors)))

            # list every sample
            print(f"trip error at {corner} vcm {vcm:g} V, uV, samples 1 to {args.samples}:")
            for start in range(0, len(errors), 10):
                print("  " + " ".join(f"{error:8.1f}" for error in errors[start:start + 10]))
            print(f"  mean {mean:.1f} uV, sigma {sigma:.1f} uV")

    # print the summary
    print(f"{'corner':<8}{'vcm (V)':>8}{'mean (uV)':>12}{'sigma (uV)':>12}{'min (uV)':>12}{'max (uV)':>12}")
    for corner, vcm, mean, sigma, low, high in table:
        print(f"{corner:<8}{vcm:>8g}{mean:>12.1f}{sigma:>12.1f}{low:>12.1f}{high:>12.1f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="summaries of trip figures from signoff sim output folders")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("compare", help="static search against the zero-slope reading")
    check.add_argument("static", help="output folder of the tripcheck runs")
    check.add_argument("trip", help="output folder of the nominal trip runs")
    check.add_argument("--corners", default="tt,slow")
    check.add_argument("--vcm", type=number_list, default=[0.0, 0.3])
    check.add_argument("--agree-uv", type=float, default=50.0)

    mc = commands.add_parser("mc", help="trip error of every mismatch sample, with mean and sigma")
    mc.add_argument("out", help="output folder of the trip runs with samples")
    mc.add_argument("--corners", default="tt,slow,fast")
    mc.add_argument("--vcm", type=number_list, default=[0.0, 0.3])
    mc.add_argument("--samples", type=int, default=30)

    args = parser.parse_args(argv[1:])
    try:
        return compare(args) if args.command == "compare" else monte_carlo(args)
    except SummaryError as error:
        print(f"trip summary failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
