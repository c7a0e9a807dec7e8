# static trip search tests

import os
import subprocess
import sys
import tempfile
import textwrap
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trip_static  # noqa: E402


def step_at(trip_level, log=None):
    """Stand-in for the simulator: trips at and above trip_level."""
    def run(levels, label):
        if log is not None:
            log.append(list(levels))
        return [level >= trip_level for level in levels]
    return run


def quiet(_):
    pass


class Search(unittest.TestCase):

    def test_known_trip_two_jobs(self):
        rounds = []
        low, high = trip_static.search(step_at(25.1234e-3, rounds), 24.5e-3, 26.0e-3, 10e-6, 2, quiet)
        print(f"  two jobs: {low * 1e3:.5f} to {high * 1e3:.5f} mV in {len(rounds) - 1} rounds")
        self.assertLessEqual(low, 25.1234e-3)
        self.assertGreater(high, 25.1234e-3)
        self.assertLessEqual(high - low, 10e-6)
        self.assertAlmostEqual((low + high) / 2, 25.1234e-3, delta=5e-6)
        self.assertEqual(len(rounds), 1 + 5)
        self.assertTrue(all(len(levels) == 2 for levels in rounds))

    def test_known_trip_one_job_below_threshold(self):
        low, high = trip_static.search(step_at(24.8765e-3), 24.5e-3, 26.0e-3, 10e-6, 1, quiet)
        self.assertAlmostEqual((low + high) / 2, 24.8765e-3, delta=5e-6)
        self.assertLessEqual(high - low, 10e-6)

    def test_round_count(self):
        self.assertEqual(trip_static.round_count(24.5e-3, 26.0e-3, 10e-6, 2), 5)
        self.assertEqual(trip_static.round_count(24.5e-3, 26.0e-3, 10e-6, 1), 8)
        for low, high, jobs in ((26e-3, 24.5e-3, 2), (24.5e-3, 26e-3, 3), (24.5e-3, 26e-3, 0)):
            with self.assertRaises(trip_static.SearchError):
                trip_static.round_count(low, high, 10e-6, jobs)

    def test_bracket_must_hold(self):
        with self.assertRaisesRegex(trip_static.SearchError, "low end"):
            trip_static.search(step_at(24.0e-3), 24.5e-3, 26.0e-3, 10e-6, 2, quiet)
        with self.assertRaisesRegex(trip_static.SearchError, "high end"):
            trip_static.search(step_at(27.0e-3), 24.5e-3, 26.0e-3, 10e-6, 2, quiet)

    def test_not_monotonic(self):
        def run(levels, label):
            return [False, True] if label == "bracket" else [True, False]
        with self.assertRaisesRegex(trip_static.SearchError, "monotonic"):
            trip_static.search(run, 24.5e-3, 26.0e-3, 10e-6, 2, quiet)

    def test_crash_stops_the_search(self):
        def run(levels, label):
            if label == "round2":
                raise trip_static.SearchError("ngspice exited with 1")
            return [level >= 25.1e-3 for level in levels]
        with self.assertRaisesRegex(trip_static.SearchError, "exited"):
            trip_static.search(run, 24.5e-3, 26.0e-3, 10e-6, 2, quiet)


class Reading(unittest.TestCase):

    GOOD = "half 0.6\nready_at 2.6507E-05\nrefresh_end 8.1007E-05\nread_at 8.0987E-05\ntrip 1.2\nsense 0.0252\n"

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_tripped_and_untripped(self):
        point = trip_static.read_point(self.write(self.GOOD))
        self.assertAlmostEqual(point["refresh_end"], 81.007e-6, delta=1e-12)
        self.assertTrue(trip_static.tripped(point, 25.2e-3))
        low = dict(point, trip=0.001, sense=24.9e-3)
        self.assertFalse(trip_static.tripped(low, 24.9e-3))

    def test_undecided(self):
        point = dict(trip_static.read_point(self.write(self.GOOD)), trip=0.6)
        with self.assertRaisesRegex(trip_static.SearchError, "undecided"):
            trip_static.tripped(point, 25.2e-3)

    def test_wrong_level_or_late_ready(self):
        point = trip_static.read_point(self.write(self.GOOD))
        with self.assertRaises(trip_static.SearchError):
            trip_static.tripped(point, 25.4e-3)
        with self.assertRaises(trip_static.SearchError):
            trip_static.tripped(dict(point, ready_at=82e-6), 25.2e-3)

    def test_failed_measure_and_garbled(self):
        failed = self.GOOD.replace("ready_at 2.6507E-05", "ready_at ")
        for text in (failed, self.GOOD.replace("1.2", "x"), self.GOOD + "trip 0\n",
                     self.GOOD.replace("sense 0.0252\n", ""), self.GOOD.replace("0.0252", "nan")):
            with self.assertRaises(trip_static.SearchError):
                trip_static.read_point(self.write(text))
        with self.assertRaises(trip_static.SearchError):
            trip_static.read_point("/nonexistent/static_point.txt")


class Deck(unittest.TestCase):

    HEADER = "* tt vcm=0.0\n.option seed=1\n.param vdd=1.2\n.param vcm=0.0\n"

    def test_layout(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "inc"))
            with open(os.path.join(root, "inc", "part.spice"), "w") as handle:
                handle.write('.model seq d_cosim sim_args=["$ROOT/seq.vvp"]\n')
            template = "kiezo title line\n.include $ROOT/inc/part.spice\nVSNS s 0 {vcm+level}\n.end\n"
            deck = trip_static.build_deck(template, self.HEADER, "/run/cells.spice", 25.1e-3, root)
        lines = deck.splitlines()
        self.assertEqual(lines[0], "* kiezo title line")
        self.assertEqual(lines[1], "* tt vcm=0.0")
        self.assertLess(lines.index(".param vcm=0.0"), lines.index(".include /run/cells.spice"))
        self.assertIn(".param level=2.510000000e-02", lines)
        self.assertIn(f'.model seq d_cosim sim_args=["{root}/seq.vvp"]', lines)
        self.assertNotIn("$ROOT", deck)

    def test_refuses_own_parameters_and_missing_include(self):
        with self.assertRaises(trip_static.SearchError):
            trip_static.build_deck("t\n.param vcm=0.15\nV1 a 0 {level}\n", self.HEADER, "c", 25e-3, "/")
        with self.assertRaises(trip_static.SearchError):
            trip_static.build_deck("t\nV1 a 0 25m\n", self.HEADER, "c", 25e-3, "/")
        with self.assertRaises(trip_static.SearchError):
            trip_static.build_deck("t\n.include $ROOT/none.spice\nV1 a 0 {level}\n", self.HEADER, "c", 25e-3, "/nowhere")


FAKE_NGSPICE = textwrap.dedent("""\
    #!/usr/bin/env python3
    import os, re, sys
    text = open(sys.argv[-1]).read()
    level = float(re.search(r"^\\.param level=(\\S+)", text, re.M)[1])
    mode = os.environ["FAKE_MODE"]
    if mode == "crash":
        sys.exit(1)
    if mode == "error":
        print("Error: measure  ready_at  (WHEN) : out of interval")
    trip = 1.2 if level >= float(os.environ["FAKE_TRIP"]) else 0.0
    with open("static_point.txt", "w") as out:
        out.write(f"half 0.6\\nready_at 26.5e-6\\nrefresh_end 81.007e-6\\nread_at 80.987e-6\\n"
                  f"trip {trip}\\nsense {level}\\n")
    """)


class Command(unittest.TestCase):

    def run_search(self, mode, trip_mv=25.0421):
        with tempfile.TemporaryDirectory() as folder:
            tools = os.path.join(folder, "bin")
            os.makedirs(tools)
            with open(os.path.join(tools, "ngspice"), "w") as handle:
                handle.write(FAKE_NGSPICE)
            os.chmod(os.path.join(tools, "ngspice"), 0o755)
            for name in ("header.spice", "cells.spice"):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write("* tt vcm=0.0\n.param vcm=0.0\n" if name == "header.spice" else "\n")
            env = dict(os.environ, PATH=tools + os.pathsep + os.environ["PATH"], FAKE_MODE=mode,
                       FAKE_TRIP=str(trip_mv * 1e-3), SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt", SIGNOFF_VCM="0.0",
                       SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                       SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"))
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trip_static.py")], cwd=ROOT,
                                  env=env, capture_output=True, text=True)

    def test_prints_static_trip(self):
        result = self.run_search("good")
        self.assertEqual(result.returncode, 0, result.stderr)
        static = float(result.stdout.split("static_mv = ")[1].split()[0])
        error = float(result.stdout.split("static_error_uv = ")[1].split()[0])
        self.assertAlmostEqual(static, 25.0421, delta=0.005)
        self.assertAlmostEqual(error, 42.1, delta=5)

    def test_crash_and_log_error_fail(self):
        for mode in ("crash", "error"):
            result = self.run_search(mode)
            self.assertEqual(result.returncode, 1, mode)
            self.assertNotIn("static_mv", result.stdout)

    def test_bracket_fails(self):
        result = self.run_search("good", trip_mv=24.0)
        self.assertEqual(result.returncode, 1)
        self.assertIn("low end", result.stderr)

    def test_missing_environment(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trip_static.py")], cwd=ROOT,
                                env=env, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
