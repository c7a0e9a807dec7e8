# crossings table tests

import contextlib
import io
import os
import re
import sys
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings_table as crossings  # noqa: E402

PLAN = {
    "preamp": ([{}], ["a1_db"]),
    "startup": ([{}], ["settle_us"]),
    "main": ([{"vcm": 0.0}, {"vcm": 0.3}], ["trip_mv"]),
}

CONFIG = """kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 105
[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = 0
[[bench]]
name = "preamp"
deck = "benches/preamp.sp"
[[bench]]
name = "startup"
deck = "benches/startup.sp"
[[bench]]
name = "main"
deck = "benches/main.sp"
"""

LIMITS = """kind = "models"
[[spec]]
name = "main_tt"
figure = "main.trip_mv"
min = 24.5
max = 25.5
unit = "mV"
[[spec]]
name = "main_corners"
figure = "main.trip_mv"
min = 24.5
max = 25.5
unit = "mV"
[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 10
unit = "us"
[[spec]]
name = "core_area"
figure = "kiezo_core.area_um2"
stretch = true
"""

PROJECT = """include = "{limits}"
[[spec]]
name = "a1_gain"
figure = "preamp.a1_db"
min = 40
unit = "dB"
"""

GOOD = [
    "preamp slow_hot: a1_db=70.011..70.011, unity_hz=4.6e+07",
    "preamp fast_cold: a1_db=65.71",
    "startup slow_hot: supply_at=9e-07, settle_us=1.61",
    "startup fast_cold: supply_at=9e-07, settle_us=0.87",
    "main slow_hot vcm=0.0: trip_mv=25.12",
    "main slow_hot vcm=0.3: trip_mv=25.119..25.12",
    "main fast_cold vcm=0.0: trip_mv=25.064",
    "main fast_cold vcm=0.3: trip_mv=25.063",
    "Not a sign-off. Schematic of kiezo_bias; runs in build/crossings/main/spec",
]


class Folder:
    """Crossings configuration, limits and one log in a scratch folder."""

    def __init__(self, folder, lines, limits=LIMITS, project=PROJECT):
        self.config = os.path.join(folder, "crossings.toml")
        self.limits = os.path.join(folder, "project.toml")
        self.log = os.path.join(folder, "sim.log")
        limits_path = os.path.join(folder, "limits.toml")
        self.write(self.config, CONFIG)
        self.write(limits_path, limits)
        self.write(self.limits, project.format(limits=limits_path))
        if lines is not None:
            self.write(self.log, "\n".join(lines) + "\n")

    @staticmethod
    def write(path, text):
        with open(path, "w") as handle:
            handle.write(text)

    def run(self, *extra):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = crossings.main(["--config", self.config, "--limits", self.limits, *extra, self.log], PLAN)
        return status, output.getvalue()


def run_lines(lines, **files):
    with tempfile.TemporaryDirectory() as folder:
        return Folder(folder, lines, **files).run()


def cell(output, figure, point, corner):
    """Text of one table cell, found by its figure, point and corner."""
    lines = output.splitlines()
    header = next(line for line in lines if line.startswith("figure"))
    starts = [match.start() for match in re.finditer(r"\S+", header)]
    names = header.split()
    for line in lines:
        if line.startswith(figure + " ") and line[starts[1]:starts[2]].strip() == point:
            index = names.index(corner)
            end = starts[index + 1] if index + 1 < len(starts) else None
            return line[starts[index]:end].strip()
    raise AssertionError(f"no row {figure} at {point}")


class KnownAnswer(unittest.TestCase):

    def test_all_met(self):
        status, output = run_lines(GOOD)
        print(f"  {output.splitlines()[-1]}")
        self.assertEqual(status, 0, output)
        self.assertEqual(cell(output, "preamp.a1_db", "deck default", "slow_hot"), "70.011")
        self.assertEqual(cell(output, "main.trip_mv", "vcm 0.3", "slow_hot"), "25.119 to 25.12")
        self.assertEqual(cell(output, "startup.settle_us", "deck default", "fast_cold"), "0.87")
        self.assertIn("24.5 to 25.5 mV", output)
        self.assertIn("at least 40 dB", output)
        self.assertIn("at most 10 us", output)
        self.assertIn("crossings: 8 figures, 8 against a limit, 0 problems", output)

    def test_rst_table(self):
        with tempfile.TemporaryDirectory() as folder:
            files = Folder(folder, GOOD)
            rst = os.path.join(folder, "table.rst")
            status, _ = files.run("--rst", rst)
            with open(rst) as handle:
                text = handle.read()
        self.assertEqual(status, 0)
        self.assertIn("   * - ``main.trip_mv``\n     - vcm 0.3\n     - 24.5 to 25.5 mV\n     - 25.119 to 25.12\n", text)

    def test_limits_follow_include(self):
        with tempfile.TemporaryDirectory() as folder:
            files = Folder(folder, GOOD)
            limits = crossings.read_limits(files.limits)
        self.assertEqual(sorted(limits), ["main.trip_mv", "preamp.a1_db", "startup.settle_us"])
        self.assertEqual(limits["main.trip_mv"].rows, ["main_tt", "main_corners"])
        self.assertEqual((limits["preamp.a1_db"].low, limits["preamp.a1_db"].high), (40.0, None))


class Judged(unittest.TestCase):

    def misses(self, lines):
        status, output = run_lines(lines)
        self.assertEqual(status, 1, output)
        return output

    def swap(self, old, new):
        return [new if line == old else line for line in GOOD]

    def test_over_max(self):
        lines = self.swap("main fast_cold vcm=0.3: trip_mv=25.063", "main fast_cold vcm=0.3: trip_mv=25.6")
        for order in (lines, lines[::-1]):
            output = self.misses(order)
            self.assertEqual(cell(output, "main.trip_mv", "vcm 0.3", "fast_cold"), "25.6 over")
            self.assertEqual(cell(output, "main.trip_mv", "vcm 0", "fast_cold"), "25.064")
            self.assertIn("fast_cold main.trip_mv (vcm 0.3) = 25.6, limit 24.5 to 25.5 mV (main_tt, main_corners)",
                          output)

    def test_under_min(self):
        lines = self.swap("preamp fast_cold: a1_db=65.71", "preamp fast_cold: a1_db=39.9")
        for order in (lines, lines[::-1]):
            output = self.misses(order)
            self.assertEqual(cell(output, "preamp.a1_db", "deck default", "fast_cold"), "39.9 under")
            self.assertEqual(cell(output, "preamp.a1_db", "deck default", "slow_hot"), "70.011")

    def test_either_end_of_a_spread(self):
        output = self.misses(self.swap("main slow_hot vcm=0.0: trip_mv=25.12", "main slow_hot vcm=0.0: trip_mv=25.4..25.6"))
        self.assertEqual(cell(output, "main.trip_mv", "vcm 0", "slow_hot"), "25.4 to 25.6 over")
        output = self.misses(self.swap("main slow_hot vcm=0.0: trip_mv=25.12", "main slow_hot vcm=0.0: trip_mv=24.4..25"))
        self.assertEqual(cell(output, "main.trip_mv", "vcm 0", "slow_hot"), "24.4 to 25 under")

    def test_bounds_are_met(self):
        lines = self.swap("main fast_cold vcm=0.0: trip_mv=25.064", "main fast_cold vcm=0.0: trip_mv=24.5")
        lines = [line.replace("a1_db=65.71", "a1_db=40") for line in lines]
        status, output = run_lines(lines)
        self.assertEqual(status, 0, output)

    def test_negative_under_lone_max(self):
        output = self.misses(self.swap("startup slow_hot: supply_at=9e-07, settle_us=1.61",
                                       "startup slow_hot: supply_at=9e-07, settle_us=-1.61"))
        self.assertEqual(cell(output, "startup.settle_us", "deck default", "slow_hot"), "-1.61 negative")


class Refused(unittest.TestCase):

    def refuse(self, lines, figure, point, corner, text, **files):
        status, output = run_lines(lines, **files)
        self.assertEqual(status, 1, output)
        if figure:
            self.assertEqual(cell(output, figure, point, corner), text)
        return output

    def test_missing_run(self):
        lines = [line for line in GOOD if not line.startswith("main fast_cold vcm=0.3")]
        output = self.refuse(lines, "main.trip_mv", "vcm 0.3", "fast_cold", "missing")
        self.assertIn("fast_cold main (vcm 0.3): no result", output)

    def test_missing_figure(self):
        lines = [line.replace("settle_us=0.87", "unit_ua=1.3") for line in GOOD]
        self.refuse(lines, "startup.settle_us", "deck default", "fast_cold", "not printed")

    def test_missing_log(self):
        output = self.refuse(None, "preamp.a1_db", "deck default", "slow_hot", "missing")
        self.assertIn("sim.log: missing", output)

    def test_missing_limits(self):
        output = self.refuse(GOOD, None, None, None, None, project='include = "nowhere.toml"\n')
        self.assertIn("nowhere.toml: missing", output)

    def test_garbled_figures(self):
        for value in ("none", "abc", "nan", "inf", "1..2..3", ""):
            lines = [line.replace("trip_mv=25.063", f"trip_mv={value}") for line in GOOD]
            status, output = run_lines(lines)
            self.assertEqual(status, 1, f"{value!r} passed")
            self.assertNotRegex(cell(output, "main.trip_mv", "vcm 0.3", "fast_cold"), r"^-?\d")

    def test_failed_run(self):
        failed = "startup fast_cold: the measure supply_at found nothing, and other figures rest on it; see run.log"
        lines = [failed if line.startswith("startup fast_cold") else line for line in GOOD]
        output = self.refuse(lines, "startup.settle_us", "deck default", "fast_cold", "run failed")
        self.assertIn("fast_cold startup (deck default): run failed: the measure supply_at found nothing", output)

    def test_unparsed_lines(self):
        for extra in ("SIGNOFF ERROR: benches/crossings.toml: Cannot overwrite a value",
                      "Traceback (most recent call last):",
                      "trip slow_hot: error_uv=12",
                      "main hot_corner vcm=0.0: trip_mv=25.1",
                      "main slow_hot vcm=low: trip_mv=25.1"):
            status, output = run_lines(GOOD + [extra])
            self.assertEqual(status, 1, extra)
            self.assertIn("unparsed", output)

    def test_second_result(self):
        status, output = run_lines(GOOD + ["preamp fast_cold: a1_db=65.71"])
        self.assertEqual(status, 1)
        self.assertIn("second result for preamp at fast_cold", output)


class ProjectFiles(unittest.TestCase):

    def load(self, path):
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)

    def test_benches_match_signoff(self):
        crossing = self.load("benches/crossings.toml")
        project = {bench["name"]: bench for bench in self.load("signoff/kiezo.toml")["bench"]}
        for bench in crossing["bench"]:
            self.assertEqual(bench, project.get(bench["name"]), bench["name"])
        print(f"  {len(crossing['bench'])} benches as in signoff/kiezo.toml")
        for key in ("spice", "library"):
            self.assertEqual(crossing[key], self.load("signoff/kiezo.toml")[key])

    def test_corners_inside_ranges(self):
        for corner in self.load("benches/crossings.toml")["corner"]:
            self.assertIn(corner["vdd"], (1.08, 1.32), corner["name"])
            self.assertIn(corner["temp"], (0, 105), corner["name"])
            self.assertEqual(corner["params"]["vddd"], corner["vdd"], corner["name"])

    def test_makefile_runs_the_plan(self):
        with open(os.path.join(ROOT, "Makefile")) as handle:
            text = handle.read()
        benches = re.search(r"^CROSSING_BENCHES := (.*)$", text, re.M).group(1).split()
        corners = re.search(r"^CROSSING_CORNERS := (.*)$", text, re.M).group(1).split(",")
        self.assertEqual(sorted(benches + ["main"]), sorted(crossings.PLAN))
        self.assertEqual(corners, [corner["name"] for corner in self.load("benches/crossings.toml")["corner"]])


if __name__ == "__main__":
    unittest.main(verbosity=2)
