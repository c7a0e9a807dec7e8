#!/usr/bin/env python3
# Datasheet characteristics table

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tomllib

# The view follows what each bench simulates, not signoff's label, because
# signoff calls every run "schematic" while the drawn core is extracted.
VIEWS = {
    "main": "extracted core",
    "trip": "extracted core",
    "delay": "extracted core",
    "dvdt": "extracted core",
    "autozero": "extracted core",
    "droop": "extracted core",
    "preamp": "extracted core",
    "startup": "extracted core",
    "offsetrange": "extracted core",
    "model": "model (parameters from the extracted core)",
    "supply": "extracted core, sequencer as kit cells",
    "azloop": "schematic",
    "booster": "schematic",
    "cmfb": "schematic",
    "sequencer": "RTL",
    "flow": "routed netlist",
    "kiezo_core": "drawn layout",
}

# rows whose limits carry no about
ABOUT = {
    "sequencer.failures": "failures in the self-checking bench around the sequencer",
    "sequencer.unknown_outputs": "unknown outputs in the Icarus reset test",
    "flow.route_violations": "violations after routing in the stock OpenROAD flow",
    "flow.setup_slack_slow_ns": "setup slack at the slow corner with a 5% derate",
    "flow.setup_slack_fast_ns": "setup slack at the fast corner with a 5% derate",
    "flow.hold_slack_slow_ns": "hold slack at the slow corner with a 5% derate",
    "flow.hold_slack_fast_ns": "hold slack at the fast corner with a 5% derate",
}

UNITS = {"uV": "µV", "us": "µs", "uA": "µA", "um2": "µm²", "deg": "°"}

CONDITION_COLUMNS = ("where", "condition")


class TableError(Exception):
    pass


def read_config(path, root, seen):
    """Spec rows and corner names of one file, its includes' ahead of its own."""
    if path in seen:
        return [], []
    seen.add(path)
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")
    rows, corners = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(os.path.join(root, include), root, seen)
        rows += more_rows
        corners += more_corners
    for row in data.get("spec", []):
        for key in ("name", "figure"):
            if key not in row:
                raise TableError(f"{path}: a spec row has no {key}")
        rows.append(row)
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_rows(config_path):
    """Every spec row of a configuration, and its corner names."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config_path)))
    rows, corners = read_config(config_path, root, set())
    if not rows:
        raise TableError(f"{config_path}: no spec rows")
    names = [row["name"] for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise TableError(f"{config_path}: rows named twice: {', '.join(doubled)}")
    return rows, corners


def read_values(path):
    """Rows of a signoff values.csv as (row, condition, value, unit)."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        condition = next((name for name in CONDITION_COLUMNS if name in header), None)
        if condition is None or not {"row", "value", "unit"} <= set(header):
            raise TableError(f"{path}: header {','.join(header) or '(none)'} lacks row, where, value or unit")
        values = []
        for number, record in enumerate(reader, 2):
            if None in record or any(record[name] is None for name in header):
                raise TableError(f"{path}:{number}: {len(header)} columns expected")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {record['value']}")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: not finite: {record['value']}")
            if not record["row"] or not record[condition]:
                raise TableError(f"{path}:{number}: no row or condition")
            values.append((record["row"], record[condition], value, record["unit"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def view_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in VIEWS:
        raise TableError(f"row {row['name']}: no view known for bench {bench}")
    return VIEWS[bench]


def number(value):
    text = f"{value:.5g}"
    return text.replace("-", "−")


def typical(entries, corners):
    """Mean over the tt samples, else the tt value or the spread of the tt values."""
    tagged = [(condition.split()[0], condition, value) for condition, value in entries]
    if any(corner in corners for corner, _, _ in tagged):
        picked = [(condition, value) for corner, condition, value in tagged if corner == "tt"]
        if not picked:
            return "not run at tt"
    else:
        picked = [(condition, value) for _, condition, value in tagged]
    samples = [value for condition, value in picked if " sample " in f" {condition} "]
    if samples:
        return number(sum(samples) / len(samples))
    low = min(value for _, value in picked)
    high = max(value for _, value in picked)
    if f"{low:.4g}" == f"{high:.4g}":
        return number(sum(value for _, value in picked) / len(picked))
    return f"{number(low)} to {number(high)}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "none"
    if row.get("stretch"):
        text += " (stretch)" if text != "none" else " (reported)"
    return text


def outside(row, values):
    low, high = row.get("min"), row.get("max")
    return [value for value in values
            if (low is not None and value < low) or (high is not None and value > high)]


def about_text(row):
    text = row.get("about") or ABOUT.get(row["figure"]) or f"``{row['figure']}``"
    return re.sub(r"(\d) u([VsA])\b", r"\1 µ\2", text)


def build_table(rows, corners, values):
    """Table lines and the rows without a figure or outside their limit."""
    known = {row["name"]: row for row in rows}
    by_row = {}
    for name, condition, value, unit in values:
        if name not in known:
            raise TableError(f"values.csv has row {name}, which no configuration holds")
        expected = known[name].get("unit", "")
        if unit != expected:
            raise TableError(f"row {name}: unit {unit or '(none)'} in values.csv, {expected or '(none)'} in the limits")
        by_row.setdefault(name, []).append((condition, value))

    lines, open_rows, missed = [], [], []
    for row in rows:
        entries = by_row.get(row["name"], [])
        unit = row.get("unit", "")
        cells = [f"``{row['name']}``", about_text(row)]
        if entries:
            found = [value for _, value in entries]
            cells += [number(min(found)), typical(entries, corners), number(max(found))]
            if outside(row, found):
                missed.append(row)
        else:
            cells += ["no figure"] * 3
            open_rows.append(row)
        cells += [limit_text(row), UNITS.get(unit, unit), view_of(row)]
        lines.append(cells)
    return lines, open_rows, missed


def write_rst(path, command, run, lines, open_rows, missed):
    out = [f".. Generated by scripts/datasheet_table.py, which make datasheet runs, as: {command}",
           ".. Edit the script or its inputs, not this file.",
           "",
           ".. list-table:: Electrical characteristics [#run]_",
           "   :header-rows: 1",
           "   :widths: 14 36 9 12 9 12 6 14",
           "",
           "   * - row",
           "     - what it is",
           "     - min",
           "     - typical",
           "     - max",
           "     - limit",
           "     - unit",
           "     - view"]
    for cells in lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    out.append("")

    # name the open and missed rows
    if open_rows:
        names = ", ".join(f"``{row['name']}``" for row in open_rows)
        out.append(f"These rows have no figure in this run and are open: {names}.")
    else:
        out.append("Every row has a figure in this run.")
    if missed:
        names = ", ".join(f"``{row['name']}``" + (" (stretch)" if row.get("stretch") else "") for row in missed)
        out.append(f"These rows have a value outside their limit: {names}.")
    else:
        out.append("No value lies outside its limit.")
    out += ["",
            f".. [#run] From {run}. Min and max are taken over every corner, common-mode point and "
            "mismatch sample of the row. Typical is the mean over the tt samples where the row has "
            "samples, otherwise the tt value, or the spread of the tt values where the row's conditions "
            "at tt differ. The extracted core is kiezo_core from its capacitance-only extraction, while "
            "the bias, comparator and switches of those benches stay schematics.",
            ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(out))


def main(argv):
    parser = argparse.ArgumentParser(description="electrical characteristics table for the datasheet")
    parser.add_argument("--values", default="build/signoff/kiezo/spec/values.csv")
    parser.add_argument("--config", default="signoff/kiezo.toml")
    parser.add_argument("--run", required=True, help="the run that wrote the values, for the footnote")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    args = parser.parse_args(argv[1:])
    command = " ".join(shlex.quote(word) for word in ["python3", "scripts/datasheet_table.py"] + argv[1:])
    try:
        print(f"reading {args.config} and its includes")
        rows, corners = read_rows(args.config)
        print(f"reading {args.values}")
        values = read_values(args.values)
        lines, open_rows, missed = build_table(rows, corners, values)
    except TableError as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        return 1
    write_rst(args.out, command, args.run, lines, open_rows, missed)
    print(f"wrote {args.out}: {len(lines)} rows, {len(open_rows)} without a figure, {len(missed)} outside their limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
