# offset tail summary tests

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import offset_tail  # noqa: E402
from offset_groups import GROUPS  # noqa: E402

# samples of one corner and vcm: stored_mv, residual_uv, residual_out_uv, vos1_mv
SAMPLES = [(40.0, 30.0, -0.3, 1.0), (-120.0, -180.0, 1.8, -2.0), (90.0, 620.0, -6.2, 4.0), (-10.0, -5.0, 0.05, -3.0)]


def dc_log(stored, residual, out, vos1):
    return (f"Doing analysis at TEMP = 27\nstored_mv = {stored}\nresidual_uv = {residual}\n"
            f"residual_out_uv = {out}\nvos1_mv = {vos1}\nvos1_out_uv = 0.1\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def lay_out(root, corners=("tt",), vcms=("0.0",), samples=SAMPLES, schematic=None):
    """Both views' offset_dc runs, as signoff sim writes them under make mc-tail's folders."""
    for view in ("extracted", "schematic"):
        rows = samples if view == "extracted" or schematic is None else schematic
        for corner in corners:
            for vcm in vcms:
                for number, row in enumerate(rows, 1):
                    folder = os.path.join(root, view, "spec", "offset_dc", f"{corner}_vcm_{vcm}_sample_{number}")
                    write(os.path.join(folder, "run.log"), dc_log(*row))


def group_log(values, every):
    return "".join(f"vos1_mv_{group} = {values[group]}\n" for group in GROUPS) + f"vos1_mv_all = {every}\n"


class Picks(unittest.TestCase):

    def test_widest_in_both_orders(self):
        self.assertEqual(offset_tail.widest([10.0, -30.0]), (-30.0, 2))
        self.assertEqual(offset_tail.widest([-30.0, 10.0]), (-30.0, 1))
        self.assertEqual(offset_tail.widest([30.0, -10.0]), (30.0, 1))
        self.assertEqual(offset_tail.widest([-10.0, 30.0]), (30.0, 2))

    def test_widest_tie_takes_the_first_sample(self):
        self.assertEqual(offset_tail.widest([5.0, -5.0, 1.0]), (5.0, 1))
        self.assertEqual(offset_tail.widest([-5.0, 5.0, 1.0]), (-5.0, 1))

    def test_over_counts_beyond_the_limit_only(self):
        self.assertEqual(offset_tail.over([100.0, -100.0, 100.1, -500.1, 20.0], 100.0), 2)
        self.assertEqual(offset_tail.over([100.0, -100.0, 100.1, -500.1, 20.0], 500.0), 1)


class Shares(unittest.TestCase):

    def test_known_answer(self):
        part, total = offset_tail.shares({"a": 3.0, "b": 4.0})
        self.assertAlmostEqual(total, 25.0, delta=1e-12)
        self.assertAlmostEqual(part["a"], 9 / 25, delta=1e-12)
        self.assertAlmostEqual(part["b"], 16 / 25, delta=1e-12)

    def test_shares_sum_to_one_and_a_quiet_group_has_none(self):
        part, total = offset_tail.shares({"a": 0.5, "b": 0.0, "c": 2.0})
        self.assertAlmostEqual(sum(part.values()), 1.0, delta=1e-12)
        self.assertEqual(part["b"], 0.0)
        self.assertAlmostEqual(total, 4.25, delta=1e-12)

    def test_no_variance_fails(self):
        with self.assertRaises(offset_tail.SummaryError):
            offset_tail.shares({"a": 0.0, "b": 0.0})


class Summary(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.root)

    def run_main(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = offset_tail.main(["offset_tail.py", self.root] + list(arguments))
        return code, out.getvalue(), err.getvalue()

    def test_known_answers(self):
        lay_out(self.root, schematic=[(row[0], -row[1], row[2], row[3]) for row in SAMPLES])
        code, out, err = self.run_main("--corners", "tt", "--vcm", "0", "--samples", "4")
        self.assertEqual(code, 0, err)
        sigma = math.sqrt(sum(value ** 2 for value in (1.0, -2.0, 4.0, -3.0)) / 3)
        self.assertIn(f"sigma(Vos1) {sigma:.3f} mV (mean +0.000 mV)", out)
        self.assertIn("widest stored correction -120.00 mV (sample 2)", out)
        self.assertIn("worst residual +620.0 uV (sample 3)", out)
        self.assertIn("worst residual -620.0 uV (sample 3)", out)
        self.assertIn("A1's output left by the servo at most 6.200 uV", out)
        self.assertIn("samples with |residual| over 100 uV: 2, over 500 uV: 1", out)
        row = [line for line in out.splitlines() if line.startswith("tt ")]
        self.assertEqual(len(row), 1)
        self.assertEqual(row[0].split(), ["tt", "0", "4",
                                          "|", f"{sigma:.3f}", "-120.00", "#2", "+620.0", "#3", "2", "1",
                                          "|", f"{sigma:.3f}", "-120.00", "#2", "-620.0", "#3", "2", "1"])

    def test_worst_residual_in_the_other_order(self):
        lay_out(self.root, samples=[(1.0, -700.0, 7.0, 1.0), (-2.0, 650.0, -6.5, 2.0)])
        code, out, err = self.run_main("--corners", "tt", "--vcm", "0", "--samples", "2")
        self.assertEqual(code, 0, err)
        self.assertIn("worst residual -700.0 uV (sample 1)", out)
        self.assertIn("widest stored correction -2.00 mV (sample 2)", out)
        self.assertIn("over 100 uV: 2, over 500 uV: 2", out)

    def test_every_corner_and_vcm_is_read(self):
        lay_out(self.root, corners=("tt", "slow"), vcms=("0.0", "0.3"))
        code, out, err = self.run_main("--corners", "tt,slow", "--vcm", "0,0.3", "--samples", "4")
        self.assertEqual(code, 0, err)
        for corner in ("tt", "slow"):
            for vcm in ("0", "0.3"):
                self.assertIn(f"extracted core at {corner} vcm {vcm} V, 4 samples:", out)
                self.assertIn(f"schematic at {corner} vcm {vcm} V, 4 samples:", out)

    def assert_fails(self, words, *arguments):
        code, out, err = self.run_main(*(arguments or ("--corners", "tt", "--vcm", "0", "--samples", "4")))
        self.assertEqual(code, 1)
        self.assertIn("offset tail summary failed", err)
        self.assertIn(words, err)

    def test_missing_run_fails(self):
        lay_out(self.root)
        shutil.rmtree(os.path.join(self.root, "schematic", "spec", "offset_dc", "tt_vcm_0.0_sample_3"))
        self.assert_fails("samples missing [3]")

    def test_missing_view_fails(self):
        lay_out(self.root)
        shutil.rmtree(os.path.join(self.root, "schematic"))
        self.assert_fails("missing")

    def test_missing_corner_fails(self):
        lay_out(self.root)
        self.assert_fails("slow vcm 0: samples missing [1, 2, 3, 4]", "--corners", "tt,slow", "--vcm", "0",
                          "--samples", "4")

    def test_fewer_samples_than_asked_fails(self):
        lay_out(self.root)
        self.assert_fails("samples missing [5]", "--corners", "tt", "--vcm", "0", "--samples", "5")

    def test_run_without_a_figure_fails(self):
        lay_out(self.root)
        path = os.path.join(self.root, "extracted", "spec", "offset_dc", "tt_vcm_0.0_sample_2", "run.log")
        write(path, dc_log(*SAMPLES[1]).replace("residual_out_uv", "residual_left_uv"))
        self.assert_fails("0 values of residual_out_uv")

    def test_transient_fallback_fails(self):
        lay_out(self.root)
        path = os.path.join(self.root, "extracted", "spec", "offset_dc", "tt_vcm_0.0_sample_3", "run.log")
        write(path, "Note: Transient op started\nNote: Transient op finished successfully\n" + dc_log(*SAMPLES[2]))
        self.assert_fails("samples [3] reached their operating point only through the transient fallback")

    def test_missing_log_fails(self):
        lay_out(self.root)
        os.remove(os.path.join(self.root, "extracted", "spec", "offset_dc", "tt_vcm_0.0_sample_4", "run.log"))
        self.assert_fails("run.log: missing")

    def test_garbled_value_fails(self):
        lay_out(self.root)
        path = os.path.join(self.root, "schematic", "spec", "offset_dc", "tt_vcm_0.0_sample_1", "run.log")
        write(path, dc_log(*SAMPLES[0]).replace("vos1_mv = 1.0", "vos1_mv = 1.0.3"))
        self.assert_fails("vos1_mv is not a number: 1.0.3")

    def test_value_not_finite_fails(self):
        lay_out(self.root)
        path = os.path.join(self.root, "schematic", "spec", "offset_dc", "tt_vcm_0.0_sample_1", "run.log")
        write(path, dc_log(*SAMPLES[0]).replace("stored_mv = 40.0", "stored_mv = nan"))
        self.assert_fails("stored_mv is not finite")


class Groups(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.root)
        lay_out(self.root, corners=("slow",), vcms=("0.3",))
        # group a takes twice the spread of group b, the rest none
        names = list(GROUPS)
        self.first, self.second = names[0], names[1]
        for number, row in enumerate(SAMPLES, 1):
            values = {group: 0.25 for group in GROUPS}
            values[self.first] = 2 * row[3]
            values[self.second] = -row[3]
            write(os.path.join(self.root, "groups", "spec", "offsetgroups", f"slow_vcm_0.3_sample_{number}",
                               "command.log"), group_log(values, row[3]))

    def run_main(self, samples="4"):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = offset_tail.main(["offset_tail.py", self.root, "--corners", "slow", "--vcm", "0.3", "--samples", "4",
                                     "--group-samples", samples, "--group-corner", "slow", "--group-vcm", "0.3"])
        return code, out.getvalue(), err.getvalue()

    def test_known_shares(self):
        code, out, err = self.run_main()
        self.assertEqual(code, 0, err)
        sigma = math.sqrt(sum(row[3] ** 2 for row in SAMPLES) / 3)
        lines = {line.split()[0]: line.split() for line in out.splitlines()
                 if line.split()[:1] and line.split()[0] in GROUPS}
        self.assertEqual(lines[self.first][1:], [f"{2 * sigma:.4f}", "80.0%"])
        self.assertEqual(lines[self.second][1:], [f"{sigma:.4f}", "20.0%"])
        self.assertEqual(lines[list(GROUPS)[2]][1:], ["0.0000", "0.0%"])
        self.assertIn(f"sum of the group variances sigma {math.sqrt(5) * sigma:.4f} mV", out)
        self.assertIn(f"everything mismatched      sigma {sigma:.4f} mV (sum of the group variances 5.00", out)
        self.assertIn("repeat offset_dc's Vos1 on the schematic within 0.00 uV over samples 1 to 4", out)

    def test_missing_group_figure_fails(self):
        path = os.path.join(self.root, "groups", "spec", "offsetgroups", "slow_vcm_0.3_sample_2", "command.log")
        with open(path) as handle:
            text = handle.read()
        write(path, text.replace(f"vos1_mv_{self.second} =", "vos1_mv_other ="))
        code, _, err = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn(f"0 values of vos1_mv_{self.second}", err)

    def test_fewer_group_samples_than_asked_fails(self):
        code, _, err = self.run_main(samples="5")
        self.assertEqual(code, 1)
        self.assertIn("samples missing [5]", err)

    def test_all_mismatched_run_that_is_not_offset_dc_fails(self):
        path = os.path.join(self.root, "groups", "spec", "offsetgroups", "slow_vcm_0.3_sample_3", "command.log")
        with open(path) as handle:
            text = handle.read()
        write(path, text.replace("vos1_mv_all = 4.0", "vos1_mv_all = 4.01"))
        code, _, err = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("differ from offset_dc on the schematic by up to 10.0 uV", err)


if __name__ == "__main__":
    unittest.main()
