#!/usr/bin/env python3
# Summary of the long DC mismatch run of A1's offset range

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from trip_summary import SummaryError, mean_sigma, number_list, run_folders, sample_figures  # noqa: E402
from offset_groups import FIGURE as GROUP_FIGURE, GROUPS, used_fallback  # noqa: E402

VIEWS = (("extracted", "extracted core"), ("schematic", "schematic"))
BENCH, LOG = "offset_dc", "run.log"
GROUP_BENCH, GROUP_LOG = "offsetgroups", "command.log"
FIGURES = ("stored_mv", "residual_uv", "residual_out_uv", "vos1_mv")
RESIDUAL_LIMITS_UV = (100.0, 500.0)
# the all-mismatched group run is offset_dc itself, so it must repeat its Vos1
REPEAT_MV = 1e-3


def widest(values):
    """(value, sample) of the largest magnitude, the first sample on a tie; samples count from 1."""
    if not values:
        raise SummaryError("no values to pick from")
    index = max(range(len(values)), key=lambda at: (abs(values[at]), -at))
    return values[index], index + 1


def over(values, limit):
    """How many values lie beyond the limit in magnitude."""
    return sum(1 for value in values if abs(value) > limit)


def fallback_samples(folders, corner, vcm, samples):
    """The samples whose operating points needed the transient fallback."""
    return [sample for sample in range(1, samples + 1)
            if used_fallback(os.path.join(folders[(corner, round(vcm, 9), sample)], LOG))]


def run_summary(folders, corner, vcm, samples):
    """The figures of one corner and vcm of one view, every sample 1 to samples."""
    figures = {name: sample_figures(folders, corner, vcm, samples, LOG, name) for name in FIGURES}
    fallback = fallback_samples(folders, corner, vcm, samples)
    if fallback:
        raise SummaryError(f"{corner} vcm {vcm:g}: samples {fallback} reached their operating point "
                           "only through the transient fallback")
    _, vos1_sigma = mean_sigma(figures["vos1_mv"])
    vos1_mean = sum(figures["vos1_mv"]) / samples
    stored, stored_at = widest(figures["stored_mv"])
    residual, residual_at = widest(figures["residual_uv"])
    _, residual_sigma = mean_sigma(figures["residual_uv"])
    return {
        "samples": samples, "vos1_mean": vos1_mean, "vos1_sigma": vos1_sigma,
        "stored": stored, "stored_at": stored_at,
        "residual": residual, "residual_at": residual_at, "residual_sigma": residual_sigma,
        "out_worst": max(abs(value) for value in figures["residual_out_uv"]),
        "over": [over(figures["residual_uv"], limit) for limit in RESIDUAL_LIMITS_UV],
        "vos1": figures["vos1_mv"],
    }


def shares(sigmas):
    """Each group's variance as a share of the sum of the group variances, and that sum."""
    total = sum(sigma ** 2 for sigma in sigmas.values())
    if not total > 0:
        raise SummaryError("the group variances sum to zero")
    return {group: sigma ** 2 / total for group, sigma in sigmas.items()}, total


def print_view(label, corner, vcm, row):
    limits = ", ".join(f"over {limit:g} uV: {count}" for limit, count in zip(RESIDUAL_LIMITS_UV, row["over"]))
    print(f"{label} at {corner} vcm {vcm:g} V, {row['samples']} samples:")
    print(f"  sigma(Vos1) {row['vos1_sigma']:.3f} mV (mean {row['vos1_mean']:+.3f} mV)")
    print(f"  widest stored correction {row['stored']:+.2f} mV (sample {row['stored_at']})")
    print(f"  worst residual {row['residual']:+.1f} uV (sample {row['residual_at']}), "
          f"sigma {row['residual_sigma']:.1f} uV; A1's output left by the servo at most {row['out_worst']:.3f} uV")
    print(f"  samples with |residual| {limits}")


def print_table(table, corners, vcms):
    """Both views side by side, a row for each corner and vcm."""
    def cells(row):
        return (f"{row['vos1_sigma']:>8.3f}{row['stored']:>+10.2f}{'#' + str(row['stored_at']):>6}"
                f"{row['residual']:>+10.1f}{'#' + str(row['residual_at']):>6}{row['over'][0]:>6}{row['over'][1]:>6}")

    head = f"{'sigma':>8}{'stored':>10}{'':>6}{'resid.':>10}{'':>6}{'>100':>6}{'>500':>6}"
    units = f"{'(mV)':>8}{'(mV)':>10}{'':>6}{'(uV)':>10}{'':>6}{'uV':>6}{'uV':>6}"
    width = len(head)
    print("Vos1 sigma, widest stored correction and worst residual with their samples, "
          "and samples with |residual| over 100 and 500 uV")
    print(f"{'':<8}{'':>8}{'':>6} | " + " | ".join(f"{label:<{width}}" for _, label in VIEWS))
    print(f"{'corner':<8}{'vcm (V)':>8}{'n':>6} | " + " | ".join(head for _ in VIEWS))
    print(f"{'':<8}{'':>8}{'':>6} | " + " | ".join(units for _ in VIEWS))
    for corner in corners:
        for vcm in vcms:
            rows = [table[(view, corner, vcm)] for view, _ in VIEWS]
            print(f"{corner:<8}{vcm:>8g}{rows[0]['samples']:>6} | " + " | ".join(cells(row) for row in rows))


def group_summary(folder, corner, vcm, samples, schematic):
    """Sigma of Vos1 with each group mismatched alone, its share, and sigma with everything mismatched."""
    folders = run_folders(os.path.join(folder, "spec", GROUP_BENCH))
    sigmas = {}
    for group in GROUPS:
        _, sigmas[group] = mean_sigma(sample_figures(folders, corner, vcm, samples, GROUP_LOG,
                                                     f"{GROUP_FIGURE}_{group}"))
    every = sample_figures(folders, corner, vcm, samples, GROUP_LOG, f"{GROUP_FIGURE}_all")
    _, sigma_all = mean_sigma(every)
    part, total = shares(sigmas)

    # print the shares
    print(f"device groups of A1 and A2 at {corner} vcm {vcm:g} V on the schematic, {samples} samples:")
    print(f"{'group':<14}{'sigma (mV)':>12}{'share':>9}")
    for group in sorted(GROUPS, key=lambda name: -sigmas[name]):
        print(f"{group:<14}{sigmas[group]:>12.4f}{part[group] * 100:>8.1f}%")
    print(f"{'sum of the group variances':<26} sigma {math.sqrt(total):.4f} mV")
    print(f"{'everything mismatched':<26} sigma {sigma_all:.4f} mV "
          f"(sum of the group variances {total / sigma_all ** 2:.2f} of its variance)")

    # the all-mismatched runs against offset_dc on the schematic, sample by sample
    if schematic is None:
        print(f"offset_dc on the schematic has no run at {corner} vcm {vcm:g} V to set the all-mismatched runs against")
        return
    shared = min(samples, len(schematic))
    apart = max(abs(a - b) for a, b in zip(every[:shared], schematic[:shared]))
    if apart > REPEAT_MV:
        raise SummaryError(f"the all-mismatched group runs differ from offset_dc on the schematic by up to "
                           f"{apart * 1e3:.1f} uV of Vos1 over samples 1 to {shared}, so they are not the same circuit")
    print(f"the all-mismatched runs repeat offset_dc's Vos1 on the schematic within {apart * 1e3:.2f} uV "
          f"over samples 1 to {shared}")


def main(argv):
    parser = argparse.ArgumentParser(description="A1's offset range over many mismatch samples, from make mc-tail")
    parser.add_argument("out", help="folder holding extracted/, schematic/ and groups/ as make mc-tail writes them")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--vcm", type=number_list, default=[0.0, 0.3])
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--group-samples", type=int, default=0, help="samples of the group runs, 0 for none")
    parser.add_argument("--group-corner", default="slow")
    parser.add_argument("--group-vcm", type=float, default=0.3)
    args = parser.parse_args(argv[1:])
    corners = args.corners.split(",")

    try:
        if args.samples < 2:
            raise SummaryError(f"{args.samples} samples give no sigma")

        # read and print each view, corner and vcm
        table = {}
        for view, label in VIEWS:
            folders = run_folders(os.path.join(args.out, view, "spec", BENCH))
            for corner in corners:
                for vcm in args.vcm:
                    table[(view, corner, vcm)] = run_summary(folders, corner, vcm, args.samples)
                    print_view(label, corner, vcm, table[(view, corner, vcm)])
        print_table(table, corners, args.vcm)

        # shares of the device groups
        if args.group_samples:
            schematic = table.get(("schematic", args.group_corner, args.group_vcm))
            group_summary(os.path.join(args.out, "groups"), args.group_corner, args.group_vcm, args.group_samples,
                          schematic["vos1"] if schematic else None)
    except SummaryError as error:
        print(f"offset tail summary failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
