# trip summary tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "trip_summary.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trip_summary  # noqa: E402


def make_runs(root, bench, runs):
    """Lay out run folders as signoff sim writes them: root/spec/BENCH/NAME/LOG."""
    for name, (log, text) in runs.items():
        folder = os.path.join(root, "spec", bench, name)
        os.makedirs(folder, exist_ok=True)
        if text is not None:
            with open(os.path.join(folder, log), "w") as handle:
                handle.write(text)


def post(error):
    return "post.log", f"zero_slope_mv = {25 + error / 1e3:.6f}\nerror_uv = {error}\n"


class MeanSigma(unittest.TestCase):

    def test_known_answer(self):
        mean, sigma = trip_summary.mean_sigma([100.0, 200.0, 300.0, 400.0])
        self.assertAlmostEqual(mean, 250.0, delta=1e-9)
        self.assertAlmostEqual(sigma, math.sqrt(50000 / 3), delta=1e-9)

    def test_signs_and_unequal_values(self):
        mean, sigma = trip_summary.mean_sigma([-307.0, 12.5, 383.0])
        self.assertAlmostEqual(mean, 29.5, delta=1e-9)
        self.assertAlmostEqual(sigma, 345.314, delta=1e-3)

    def test_too_few(self):
        with self.assertRaises(trip_summary.SummaryError):
            trip_summary.mean_sigma([1.0])


class Samples(unittest.TestCase):

    def folders(self, runs):
        root = tempfile.mkdtemp()
        self.addCleanup(lambda: subprocess.run(["rm", "-rf", root]))
        make_runs(root, "trip", runs)
        return trip_summary.run_folders(os.path.join(root, "spec", "trip"))

    def test_reads_every_sample_in_order(self):
        runs = {f"tt_vcm_0.3_sample_{n}": post(10.0 * n) for n in range(1, 12)}
        runs.update({f"tt_vcm_0_sample_{n}": post(-1.0 * n) for n in (1, 2)})
        folders = self.folders(runs)
        errors = trip_summary.sample_figures(folders, "tt", 0.3, 11, "post.log", "error_uv")
        self.assertEqual(errors, [10.0 * n for n in range(1, 12)])
        errors = trip_summary.sample_figures(folders, "tt", 0.0, 2, "post.log", "error_uv")
        self.assertEqual(errors, [-1.0, -2.0])

    def test_missing_or_extra_sample_fails(self):
        folders = self.folders({f"slow_vcm_0_sample_{n}": post(5.0) for n in (1, 3)})
        with self.assertRaisesRegex(trip_summary.SummaryError, "missing \\[2\\]"):
            trip_summary.sample_figures(folders, "slow", 0.0, 3, "post.log", "error_uv")
        with self.assertRaisesRegex(trip_summary.SummaryError, "unexpected \\[3\\]"):
            trip_summary.sample_figures(folders, "slow", 0.0, 1, "post.log", "error_uv")

    def test_missing_or_garbled_log_fails(self):
        runs = {"fast_vcm_0_sample_1": post(5.0), "fast_vcm_0_sample_2": ("post.log", None)}
        with self.assertRaisesRegex(trip_summary.SummaryError, "missing"):
            trip_summary.sample_figures(self.folders(runs), "fast", 0.0, 2, "post.log", "error_uv")
        for text in ("error_uv = abc\n", "error_uv = nan\n", "zero_slope_mv = 25.1\n", "error_uv = 1\nerror_uv = 2\n"):
            runs = {"fast_vcm_0_sample_1": post(5.0), "fast_vcm_0_sample_2": ("post.log", text)}
            with self.assertRaises(trip_summary.SummaryError, msg=text):
                trip_summary.sample_figures(self.folders(runs), "fast", 0.0, 2, "post.log", "error_uv")

    def test_foreign_folder_fails(self):
        with self.assertRaises(trip_summary.SummaryError):
            self.folders({"tt_vcm_0_sample_1": post(1.0), "tt-vcm-0": post(1.0)})
        with self.assertRaises(trip_summary.SummaryError):
            self.folders({"tt_vcm_0_sample_1": post(1.0), "tt_vcm_0.0_sample_1": post(1.0)})


class Commands(unittest.TestCase):

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_mc_prints_mean_and_sigma(self):
        with tempfile.TemporaryDirectory() as root:
            values = {"tt": [100.0, 200.0, 300.0, 400.0], "fast": [-50.0, -10.0, 30.0, 70.0]}
            make_runs(root, "trip", {f"{corner}_vcm_{vcm}_sample_{n + 1}": post(value + 1000 * vcm)
                                     for corner, errors in values.items() for vcm in (0, 0.3)
                                     for n, value in enumerate(errors)})
            result = self.run_script("mc", root, "--corners", "tt,fast", "--vcm", "0,0.3", "--samples", "4")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("mean 250.0 uV, sigma 129.1 uV", result.stdout)
        self.assertIn("mean 550.0 uV, sigma 129.1 uV", result.stdout)
        self.assertIn("mean 10.0 uV, sigma 51.6 uV", result.stdout)

    def test_mc_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_runs(root, "trip", {f"tt_vcm_0_sample_{n}": post(1.0 * n) for n in (1, 2, 4)})
            result = self.run_script("mc", root, "--corners", "tt", "--vcm", "0", "--samples", "4")
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing [3]", result.stderr)

    def compare_runs(self, root, static_mv):
        make_runs(os.path.join(root, "static"), "tripcheck",
                  {f"{corner}_vcm_{vcm}": ("command.log", f"round 1 of 5\nstatic_mv = {static_mv[corner]}\n")
                   for corner in ("tt", "slow") for vcm in ("0.0", "0.3")})
        make_runs(os.path.join(root, "trip"), "trip",
                  {f"{corner}_vcm_{vcm}": ("post.log", "zero_slope_mv = 25.138000\nerror_uv = 138.000\n")
                   for corner in ("tt", "slow") for vcm in ("0.0", "0.3")})

    def test_compare_agrees(self):
        with tempfile.TemporaryDirectory() as root:
            self.compare_runs(root, {"tt": 25.11800, "slow": 25.15800})
            result = self.run_script("compare", os.path.join(root, "static"), os.path.join(root, "trip"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"tt\s+0\s+25\.11800\s+25\.13800\s+20\.0")
        self.assertRegex(result.stdout, r"slow\s+0\.3\s+25\.15800\s+25\.13800\s+-20\.0")

    def test_compare_disagrees_or_misses_a_run(self):
        with tempfile.TemporaryDirectory() as root:
            self.compare_runs(root, {"tt": 25.00300, "slow": 25.15800})
            result = self.run_script("compare", os.path.join(root, "static"), os.path.join(root, "trip"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("tt vcm 0 (+135.0 uV)", result.stderr)
            missing = self.run_script("compare", os.path.join(root, "static"), os.path.join(root, "trip"),
                                      "--corners", "tt,fast")
            self.assertEqual(missing.returncode, 1)
            self.assertIn("no nominal run at fast", missing.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
