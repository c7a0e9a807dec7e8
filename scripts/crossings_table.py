#!/usr/bin/env python3
# kiezo crossings table

import argparse
import math
import re
import sys
import tomllib

# Each bench's parameter points and the figures it reports beside its limited ones.
PLAN = {
    "startup": ([{}], ["settle_us", "unit_ua"]),
    "preamp": ([{}], ["a1_db", "unity_hz"]),
    "azloop": ([{}], ["loop_db", "pm_deg", "crossover_khz"]),
    "autozero": ([{}], ["settle_us", "step_mv"]),
    "droop": ([{}], ["held_uv", "gm1_over_gm2"]),
    "comparator": ([{}], ["hyst_up_mv", "hyst_dn_mv", "delay_ns", "idd_ua", "reset_ok"]),
    "tgate": ([{}], ["ron_ohm", "leak_pa", "droop_uv_64us"]),
    "main": ([{"vcm": 0.0}, {"vcm": 0.3}], ["trip_mv", "ready_us"]),
}

RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")
TRAILER = "Not a sign-off."


class TableError(Exception):
    pass


class Limit:

    def __init__(self, rows, low, high, unit):
        self.rows = rows
        self.low = low
        self.high = high
        self.unit = unit

    def judge(self, value):
        if self.low is not None and value < self.low:
            return "under"
        if self.high is not None and value > self.high:
            return "over"

        # A lone max met only by a negative figure is a sign error, not a pass.
        if self.low is None and self.high is not None and value < 0:
            return "negative"
        return "pass"

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_limits(path):
    """Limits by figure from a configuration and the files it includes, stretch rows left out."""
    # collect rows through the includes
    rows, pending, seen = [], [path], set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        data = read_toml(name)
        includes = data.get("include", [])
        pending.extend([includes] if isinstance(includes, str) else includes)
        rows.extend(data.get("spec", []))

    # group rows by figure
    grouped = {}
    for row in rows:
        if "figure" not in row or "name" not in row:
            raise TableError(f"{path}: a row without a name or figure")
        if row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            raise TableError(f"{path}: row {row['name']} has no min or max")
        grouped.setdefault(row["figure"], []).append(row)

    # keep the tightest bounds of each group
    limits = {}
    for figure, group in grouped.items():
        lows = [float(row["min"]) for row in group if "min" in row]
        highs = [float(row["max"]) for row in group if "max" in row]
        units = {row.get("unit", "") for row in group}
        if len(units) != 1:
            raise TableError(f"{path}: rows on {figure} disagree on the unit")
        limits[figure] = Limit([row["name"] for row in group], max(lows) if lows else None,
                               min(highs) if highs else None, units.pop())
    return limits


def read_corners(path):
    data = read_toml(path)
    corners = data.get("corner", [])
    if not corners:
        raise TableError(f"{path}: no corners")
    return [corner["name"] for corner in corners], {bench["name"] for bench in data.get("bench", [])}


def point_key(point):
    return tuple(sorted((name, float(value)) for name, value in point.items()))


def point_text(key):
    return ", ".join(f"{name} {value:g}" for name, value in key) or "deck default"


def read_runs(paths, corners, plan):
    """Figures or failure messages by (bench, corner, point), and the lines that could not be read."""
    runs, problems = {}, []
    for path in paths:
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except FileNotFoundError:
            problems.append(f"{path}: missing")
            continue
        count = 0
        for number, line in enumerate(lines, 1):
            if not line.strip() or line.startswith(TRAILER):
                continue
            # name the run
            match = RUN_LINE.fullmatch(line)
            if not match or match["bench"] not in plan or match["corner"] not in corners:
                problems.append(f"{path}:{number}: unparsed line: {line}")
                continue
            try:
                point = point_key(dict(word.split("=", 1) for word in match["at"].split()))
            except ValueError:
                problems.append(f"{path}:{number}: unparsed parameter point: {line}")
                continue
            key = (match["bench"], match["corner"], point)
            if key in runs:
                problems.append(f"{path}:{number}: second result for {match['bench']} at {match['corner']}")
                continue
            # keep its figures, or the failure message in their place
            pairs = [FIGURE.fullmatch(word) for word in match["rest"].split(", ")]
            if all(pairs):
                runs[key] = {pair["name"]: pair["value"] for pair in pairs}
            else:
                runs[key] = match["rest"]
            count += 1
        print(f"read {count} runs from {path}")
    return runs, problems


def spread(text):
    """Least and greatest of a printed figure; signoff sim prints 'A..B' for a name printed more than once."""
    try:
        values = [float(word) for word in text.split("..")]
    except ValueError:
        return None
    if len(values) > 2 or not all(math.isfinite(value) for value in values):
        return None
    return min(values), max(values)


def build_table(corners, plan, limits, runs):
    """One line per figure and point, with a (text, verdict) cell per corner."""
    table = []
    for bench, (points, reported) in plan.items():
        limited = [name.split(".", 1)[1] for name in limits if name.split(".", 1)[0] == bench]
        names = reported + [name for name in limited if name not in reported]
        for key in map(point_key, points):
            for name in names:
                limit = limits.get(f"{bench}.{name}")
                cells = [judge_cell(runs.get((bench, corner, key)), name, limit) for corner in corners]
                table.append((bench, name, key, limit, cells))
    return table


def judge_cell(result, name, limit):
    if result is None:
        return "missing", "missing"
    if isinstance(result, str):
        return "run failed", "failed"
    if name not in result:
        return "not printed", "missing"
    values = spread(result[name])
    if values is None:
        return f"garbled ({result[name]})", "garbled"
    text = " to ".join(dict.fromkeys(f"{value:g}" for value in values))
    if not limit:
        return text, "unlimited"
    verdicts = [limit.judge(value) for value in values]
    verdict = next((verdict for verdict in verdicts if verdict != "pass"), "pass")
    return (text if verdict == "pass" else f"{text} {verdict}"), verdict


def findings(corners, plan, table, runs):
    """Plain lines for every run that failed or is missing, and every figure that missed or was not read."""
    lines = []
    for bench, (points, _) in plan.items():
        for key in map(point_key, points):
            for corner in corners:
                result = runs.get((bench, corner, key))
                if result is None:
                    lines.append(f"{corner} {bench} ({point_text(key)}): no result")
                elif isinstance(result, str):
                    lines.append(f"{corner} {bench} ({point_text(key)}): run failed: {result}")
    for bench, name, key, limit, cells in table:
        for corner, (text, verdict) in zip(corners, cells):
            where = f"{corner} {bench}.{name} ({point_text(key)})"
            if verdict in ("under", "over", "negative"):
                lines.append(f"{where} = {text.rsplit(' ', 1)[0]}, limit {limit.text()} ({', '.join(limit.rows)})")
            elif verdict == "garbled" or text == "not printed":
                lines.append(f"{where}: {text}")
    return lines


def table_rows(corners, table, code=""):
    header = ["figure", "point", "limit"] + corners
    body = [[f"{code}{bench}.{name}{code}", point_text(key), limit.text() if limit else "none"] +
            [text for text, _ in cells] for bench, name, key, limit, cells in table]
    return header, body


def text_table(corners, table):
    header, body = table_rows(corners, table)
    widths = [max(len(row[index]) for row in [header] + body) for index in range(len(header))]
    lines = ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip()
             for row in [header] + body]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def rst_table(corners, table):
    header, body = table_rows(corners, table, "``")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [[word.capitalize() for word in header[:3]] + header[3:]] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {word}" for word in row[1:])
    return "\n".join(lines) + "\n"


def main(argv, plan=PLAN):
    parser = argparse.ArgumentParser(description="Table of crossing figures against the specification's limits")
    parser.add_argument("--config", required=True, help="crossings configuration")
    parser.add_argument("--limits", required=True, help="project configuration with its rows")
    parser.add_argument("--rst", help="also write the table as an RST list-table")
    parser.add_argument("logs", nargs="+", help="signoff sim output")
    args = parser.parse_args(argv)

    # read corners, limits and runs
    try:
        corners, benches = read_corners(args.config)
        limits = read_limits(args.limits)
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    problems = [f"{args.config}: no bench {bench}" for bench in plan if bench not in benches]
    runs, unread = read_runs(args.logs, corners, plan)
    problems += unread

    # judge and print
    table = build_table(corners, plan, limits, runs)
    print(text_table(corners, table))
    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(rst_table(corners, table))
        print(f"wrote {args.rst}")
    problems += findings(corners, plan, table, runs)
    for line in problems:
        print(f"crossings: {line}")
    verdicts = [verdict for *_, cells in table for _, verdict in cells]
    judged = sum(verdict in ("pass", "under", "over", "negative") for verdict in verdicts)
    print(f"crossings: {len(verdicts)} figures, {judged} against a limit, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
