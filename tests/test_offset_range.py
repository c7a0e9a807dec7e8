# offset range bench tests

import os
import re
import subprocess
import sys
import tempfile
import textwrap
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset_range  # noqa: E402
from trip_static import SearchError  # noqa: E402

HEADER = "* tt vcm=0.0\n.option seed=1\n.param vdd=1.2\n.param vddd=1.2\n.param vcm=0.0\n"
SERIES_LINE = re.compile(r"^VSERIES\s+INP_SERIES\s+INP\s+(\S+)\s*$", re.MULTILINE)
CORE_LINE = re.compile(r"^XCORE\s.*$", re.MULTILINE)


def trip_deck():
    with open(os.path.join(ROOT, "benches", "trip.sp")) as handle:
        return handle.read()


class Decks(unittest.TestCase):

    def decks(self, offset):
        return offset_range.offset_decks(trip_deck(), HEADER, "/run/cells.spice", ROOT, offset)

    def test_series_source_once_on_positive_input(self):
        for offset in (8e-3, 4e-3):
            decks = self.decks(offset)
            self.assertEqual(sorted(decks), ["minus", "plus"])
            for name, sign in (("plus", 1), ("minus", -1)):
                text = decks[name]
                sources = SERIES_LINE.findall(text)
                self.assertEqual(len(sources), 1, name)
                self.assertAlmostEqual(float(sources[0]), sign * offset, places=12)
                self.assertEqual(len(re.findall(r"\bINP_SERIES\b", text)), 2, name)
                cores = CORE_LINE.findall(text)
                self.assertEqual(len(cores), 1, name)
                self.assertEqual(cores[0].split()[3:5], ["INP_SERIES", "INN"], name)

    def test_product_netlist_untouched(self):
        path = os.path.join(ROOT, "netlist", "kiezo_analog.spice")
        with open(path) as handle:
            before = handle.read()
        self.decks(8e-3)
        with open(path) as handle:
            self.assertEqual(handle.read(), before)
        self.assertNotIn("INP_SERIES", before)

    def test_header_parameters_win(self):
        # trip.sp sets vcm=0.15 itself, and ngspice keeps the last value
        text = self.decks(8e-3)["plus"]
        lines = text.splitlines()
        last_vcm = [line for line in lines if line.startswith(".param") and "vcm=" in line][-1]
        self.assertEqual(last_vcm, ".param vcm=0.0")
        self.assertLess(lines.index(last_vcm, 20), lines.index(".end"))
        self.assertNotIn("$ROOT", text)
        self.assertEqual(lines[0], "* kiezo trip: rising trip point at the end of two 64 us refreshes, two ramp rates")

    def test_no_core_refused(self):
        with self.assertRaises(SearchError):
            offset_range.offset_decks("title\nXBIAS VDDA VSSA VBP kiezo_bias\n.end\n", HEADER, "c", ROOT, 8e-3)


class Figures(unittest.TestCase):

    def test_larger_magnitude_either_order(self):
        self.assertAlmostEqual(offset_range.offset_range(-174e-6, 186e-6), 186e-6, places=12)
        self.assertAlmostEqual(offset_range.offset_range(186e-6, -174e-6), 186e-6, places=12)
        self.assertAlmostEqual(offset_range.offset_range(-300e-6, 120e-6), 300e-6, places=12)
        self.assertAlmostEqual(offset_range.offset_range(120e-6, -300e-6), 300e-6, places=12)

    def test_series_size(self):
        self.assertAlmostEqual(offset_range.series_offset({}), 8e-3, places=12)
        self.assertAlmostEqual(offset_range.series_offset({"SIGNOFF_SERIES_MV": "4.0"}), 4e-3, places=12)
        for text in ("", "four", "0", "-4", "nan", "inf"):
            with self.assertRaises(SearchError, msg=text):
                offset_range.series_offset({"SIGNOFF_SERIES_MV": text})


# The fake ngspice trips at FAKE_SLOPE times the series source plus a fixed
# skew, through two edges whose zero-slope reading is exactly that trip.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys
    text = open(sys.argv[-1]).read()
    offset = float(re.search(r"^VSERIES INP_SERIES INP (\\S+)$", text, re.M)[1])
    name = os.path.basename(os.getcwd())
    mode = os.environ["FAKE_MODE"]
    if mode == "crash" and name == "minus":
        sys.exit(1)
    if mode == "error" and name == "plus":
        print("Error: measure  first_at  (WHEN) : out of interval")
    if mode == "missing" and name == "minus":
        sys.exit(0)
    error = float(os.environ["FAKE_SLOPE"]) * offset + 6e-6
    trip = 25e-3 + error
    with open("trip_points.txt", "w") as out:
        out.write("threshold 25e-3\\nrefresh 64e-6\\n")
        if mode == "garbled" and name == "plus":
            out.write("point 0.0251 slope\\n")
        else:
            out.write(f"point {trip + 100e-6} 1e5 70.4e-6 81.007e-6 23e-3 26.3e-3\\n")
        out.write(f"point {trip + 200e-6} 2e5 134.5e-6 145.007e-6 23e-3 27.3e-3\\n")
    """)


class Command(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(subprocess.run, ["rm", "-rf", self.folder])
        self.tools = os.path.join(self.folder, "bin")
        os.makedirs(self.tools)
        with open(os.path.join(self.tools, "ngspice"), "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(os.path.join(self.tools, "ngspice"), 0o755)
        self.run_folder = os.path.join(self.folder, "run")
        os.makedirs(self.run_folder)
        for name, text in (("header.spice", HEADER), ("cells.spice", "\n")):
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write(text)

    def run_bench(self, mode="good", slope=-0.02, series_mv=None):
        env = dict(os.environ, PATH=self.tools + os.pathsep + os.environ["PATH"], FAKE_MODE=mode,
                   FAKE_SLOPE=str(slope), SIGNOFF_DIR=self.run_folder, SIGNOFF_CORNER="tt", SIGNOFF_VCM="0.0",
                   SIGNOFF_HEADER=os.path.join(self.folder, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(self.folder, "cells.spice"))
        env.pop("SIGNOFF_SERIES_MV", None)
        if series_mv is not None:
            env["SIGNOFF_SERIES_MV"] = series_mv
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset_range.py")], cwd=ROOT,
                              env=env, capture_output=True, text=True)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}

    def test_known_errors(self):
        # -0.02 per volt of series source: -154 uV at +8 mV, +166 uV at -8 mV
        values = self.figures(self.run_bench())
        self.assertAlmostEqual(values["trip_plus_uv"], -154.0, delta=0.01)
        self.assertAlmostEqual(values["trip_minus_uv"], 166.0, delta=0.01)
        self.assertAlmostEqual(values["offset_range_uv"], 166.0, delta=0.01)

    def test_larger_error_at_either_sign(self):
        values = self.figures(self.run_bench(slope=0.02))
        self.assertAlmostEqual(values["trip_plus_uv"], 166.0, delta=0.01)
        self.assertAlmostEqual(values["trip_minus_uv"], -154.0, delta=0.01)
        self.assertAlmostEqual(values["offset_range_uv"], 166.0, delta=0.01)

    def test_series_size_from_signoff(self):
        values = self.figures(self.run_bench(series_mv="4"))
        self.assertAlmostEqual(values["trip_plus_uv"], -74.0, delta=0.01)
        self.assertAlmostEqual(values["trip_minus_uv"], 86.0, delta=0.01)
        self.assertAlmostEqual(values["offset_range_uv"], 86.0, delta=0.01)

    def test_failures_print_no_figure(self):
        for mode in ("crash", "error", "missing", "garbled"):
            result = self.run_bench(mode)
            self.assertEqual(result.returncode, 1, mode)
            self.assertNotIn("offset_range_uv", result.stdout, mode)
            self.assertIn("offset range bench failed", result.stderr, mode)

    def test_old_reading_not_reused(self):
        self.figures(self.run_bench())
        result = self.run_bench("missing")
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stderr)

    def test_bad_series_size_and_missing_environment(self):
        result = self.run_bench(series_mv="eight")
        self.assertEqual(result.returncode, 1)
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset_range.py")], cwd=ROOT,
                                env=env, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
