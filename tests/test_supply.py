# supply bench tests

import json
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

import supply  # noqa: E402

HEADER = "* tt\n.option seed=1 xtrtol=7\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n"

ANALOG = {"supply_v": 0.6, "start_us": 23.007, "period_us": 64.0, "vdda_ua": 33.6226, "vddd_ua": 0.0025,
          "unit_low_ua": 1.0188, "unit_high_ua": 1.1493, "trip_high_v": 5.2e-6, "cm_offset_mv": 12.73,
          "step_us": 89.0025, "trip_us": 89.5437}
LOGIC = {"supply_v": 0.6, "start_us": 23.0034, "period_us": 64.0, "logic_ua": 1.6321}


class Figures(unittest.TestCase):

    def test_known_sum(self):
        result = supply.figures(ANALOG, LOGIC)
        self.assertAlmostEqual(result["analog_ua"], 33.6251, places=6)
        self.assertAlmostEqual(result["logic_ua"], 1.6321, places=6)
        self.assertAlmostEqual(result["idd_ua"], 35.2572, places=6)

    def test_unit_windows(self):
        for corner, nominal in (("tt", 1.04), ("slow", 0.77), ("fast", 1.63)):
            low, high = supply.unit_window(corner)
            self.assertAlmostEqual(low, 0.65 * nominal, places=9)
            self.assertAlmostEqual(high, 1.35 * nominal, places=9)
        with self.assertRaises(supply.SupplyError):
            supply.unit_window("slow_hot")

    def test_working_circuit_passes(self):
        self.assertEqual(supply.check_working(ANALOG, "tt"), [])

    def test_each_failure_named(self):
        cases = (
            ({"unit_low_ua": 0.002, "unit_high_ua": 0.004}, "bias unit current"),
            ({"unit_high_ua": 1.5}, "bias unit current"),
            ({"cm_offset_mv": -140.0}, "common mode"),
            ({"cm_offset_mv": 140.0}, "common mode"),
            ({"trip_high_v": 1.1}, "TRIP reached"),
            ({"step_us": 86.0, "trip_us": 86.3}, "inside the refresh"),
            ({"trip_us": 91.0}, "TRIP rose"),
            ({"trip_us": 88.9}, "TRIP rose"),
        )
        for change, words in cases:
            problems = supply.check_working(dict(ANALOG, **change), "tt")
            self.assertEqual(len(problems), 1, change)
            self.assertIn(words, problems[0], change)

    def test_window_follows_corner(self):
        # a tt bias current is too high for slow and too low for fast
        slow = dict(ANALOG, unit_low_ua=1.10, unit_high_ua=1.12)
        self.assertEqual(supply.check_working(slow, "tt"), [])
        self.assertEqual(len(supply.check_working(slow, "slow")), 1)
        fast = dict(ANALOG, unit_low_ua=1.0, unit_high_ua=1.02)
        self.assertEqual(len(supply.check_working(fast, "fast")), 1)

    def test_refresh_and_start(self):
        supply.check_refresh("logic", LOGIC)
        with self.assertRaises(supply.SupplyError):
            supply.check_refresh("logic", dict(LOGIC, period_us=63.5))
        supply.check_same_refresh(ANALOG, LOGIC)
        supply.check_same_refresh(LOGIC, ANALOG)
        with self.assertRaises(supply.SupplyError):
            supply.check_same_refresh(ANALOG, dict(LOGIC, start_us=23.5034))
        with self.assertRaises(supply.SupplyError):
            supply.check_same_refresh(dict(LOGIC, start_us=23.5034), ANALOG)


# The fake ngspice writes the echoes of the deck it is given, told apart by
# the title, with FAKE_* changes for one deck at a time.
FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import json, os, sys
    title = open(sys.argv[-1]).readline()
    name = "analog" if "analog part" in title else "logic"
    values = json.loads(os.environ["FAKE_" + name.upper()])
    mode = os.environ.get("FAKE_MODE", "")
    if mode == name + ":crash":
        sys.exit(1)
    if mode == name + ":stop":
        print("doAnalyses: TRAN:  Timestep too small; time = 3.1e-07, timestep = 2.5e-20")
    for key, value in values.items():
        if mode == name + ":missing" and key == "period_us":
            continue
        if mode == name + ":garbled" and key == "vdda_ua":
            value = "1.2.3"
        print(f"{key} = {value}")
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

    def run_bench(self, analog=None, logic=None, mode="", corner="tt"):
        env = dict(os.environ, PATH=self.tools + os.pathsep + os.environ["PATH"],
                   FAKE_ANALOG=json.dumps(analog or ANALOG), FAKE_LOGIC=json.dumps(logic or LOGIC),
                   FAKE_MODE=mode, SIGNOFF_DIR=self.run_folder, SIGNOFF_CORNER=corner,
                   SIGNOFF_HEADER=os.path.join(self.folder, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(self.folder, "cells.spice"))
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply.py")], cwd=ROOT,
                              env=env, capture_output=True, text=True)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}

    def test_known_figures(self):
        values = self.figures(self.run_bench())
        self.assertAlmostEqual(values["analog_ua"], 33.6251, delta=1e-4)
        self.assertAlmostEqual(values["logic_ua"], 1.6321, delta=1e-4)
        self.assertAlmostEqual(values["idd_ua"], 35.2572, delta=1e-4)
        self.assertAlmostEqual(values["trip_delay_us"], 0.5412, delta=1e-4)

    def test_both_decks_rendered(self):
        self.figures(self.run_bench())
        for name in ("analog", "logic"):
            with open(os.path.join(self.run_folder, name, "run.sp")) as handle:
                text = handle.read()
            self.assertNotIn("$ROOT", text)
            self.assertIn(".param vddd=1.2", text)
            self.assertIn("tran ", text)

    def test_failures_print_no_figure(self):
        for mode in ("analog:crash", "logic:crash", "logic:stop", "analog:missing", "logic:missing",
                     "analog:garbled"):
            result = self.run_bench(mode=mode)
            self.assertEqual(result.returncode, 1, mode)
            self.assertNotIn("idd_ua", result.stdout, mode)
            self.assertIn("supply bench failed", result.stderr, mode)

    def test_dead_bias_fails(self):
        dead = dict(ANALOG, vdda_ua=0.4, unit_low_ua=0.001, unit_high_ua=0.002, trip_us=0.0)
        result = self.run_bench(analog=dead)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("idd_ua", result.stdout)
        self.assertIn("bias unit current", result.stderr)

    def test_wrong_refresh_fails(self):
        result = self.run_bench(logic=dict(LOGIC, period_us=62.0))
        self.assertEqual(result.returncode, 1)
        result = self.run_bench(logic=dict(LOGIC, start_us=24.0))
        self.assertEqual(result.returncode, 1)

    def test_unknown_corner_and_missing_environment(self):
        result = self.run_bench(corner="slow_hot")
        self.assertEqual(result.returncode, 1)
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply.py")], cwd=ROOT,
                                env=env, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
