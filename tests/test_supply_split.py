# supply split tests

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
import supply_split  # noqa: E402
from test_supply import ANALOG, FAKE_NGSPICE, HEADER, LOGIC  # noqa: E402

with open(os.path.join(ROOT, "netlist", "kiezo_analog.spice")) as handle:
    ANALOG_NETLIST = handle.read()
with open(os.path.join(ROOT, "netlist", "kiezo_core.spice")) as handle:
    CORE_NETLIST = handle.read()

# block currents of a split run whose supplies draw 33.6251 uA
SPLIT = dict(ANALOG, a1_vdda_ua=15.2, a2_vdda_ua=4.1, comparator_vdda_ua=7.3, bias_vdda_ua=6.9,
             switches_vdda_ua=0.1226, switches_vddd_ua=0.0, drivers_vddd_ua=0.0025)
PROBES = [("V", block, supply) for block, supply in
          (("a1", "VDDA"), ("a2", "VDDA"), ("comparator", "VDDA"), ("bias", "VDDA"), ("switches", "VDDA"),
           ("switches", "VDDD"), ("drivers", "VDDD"))]


class Netlist(unittest.TestCase):

    def test_every_supply_pin_moved(self):
        text, ports = supply_split.split_netlist(ANALOG_NETLIST, CORE_NETLIST)
        self.assertEqual(sorted(ports), sorted(["VDDA_bias", "VDDA_a1", "VDDA_a2", "VDDA_switches", "VDDA_comparator",
                                                "VDDD_drivers", "VDDD_switches"]))
        for line in text.splitlines():
            words = line.split()
            # the core's own VDDA port is left with nothing on it
            if words and words[0].startswith("X") and words[0] != "XCORE":
                self.assertNotIn("VDDA", words, line)
                self.assertNotIn("VDDD", words, line)
        self.assertRegex(text, r"(?m)^XA1 VDDA_a1 VSSA ")
        self.assertRegex(text, r"(?m)^XA2 VDDA_a2 VSSA ")
        self.assertRegex(text, r"(?m)^XCMP VDDA_comparator ")
        self.assertRegex(text, r"(?m)^XTRIP TRIP COMP READY VDDD_drivers ")
        self.assertRegex(text, r"(?m)^XCORE .* VDDA_a1 VDDA_a2 VDDA_switches kiezo_core_split$")

    def test_unknown_instance_fails(self):
        extra = ANALOG_NETLIST.replace(".ends kiezo_analog", "XNEW A B VDDA VSSA kiezo_tgate\n.ends kiezo_analog")
        with self.assertRaises(supply.SupplyError):
            supply_split.split_netlist(extra, CORE_NETLIST)

    def test_continued_header_fails(self):
        continued = CORE_NETLIST.replace(" VBNC VCMO\n", " VBNC\n+ VCMO\n", 1)
        self.assertIn("+ VCMO", continued)
        with self.assertRaises(supply.SupplyError):
            supply_split.split_netlist(ANALOG_NETLIST, continued)

    def test_missing_subckt_fails(self):
        with self.assertRaises(supply.SupplyError):
            supply_split.split_netlist(ANALOG_NETLIST, "* empty\n")

    def test_deck_measures_every_source(self):
        body = textwrap.dedent("""\
            XANA vdda 0 vddd 0 sns ref s1 s2 s3 ready crst trip kiezo_analog
            .control
            tran 20n 91u uic
            let period_end = period_start + 64u
            .endc
            .end
            """)
        text, probes = supply_split.split_deck(body, ANALOG_NETLIST, CORE_NETLIST)
        self.assertEqual(len(probes), 7)
        self.assertIn("VVDDA_A1 vdda vdda_a1 0", text)
        self.assertIn("VVDDD_DRIVERS vddd vddd_drivers 0", text)
        self.assertIn("meas tran a1_vdda_mean avg i(VVDDA_A1) from=$&period_start to=$&period_end", text)
        self.assertIn('echo "drivers_vddd_ua = $&drivers_vddd_ua"', text)
        self.assertLess(text.index("save i(VVDDA_BIAS)"), text.index("tran 20n"))
        with self.assertRaises(supply.SupplyError):
            supply_split.split_deck(body.replace("XANA", "XOTHER"), ANALOG_NETLIST, CORE_NETLIST)


class Figures(unittest.TestCase):

    def test_known_blocks(self):
        blocks = supply_split.block_figures(SPLIT, PROBES)
        self.assertAlmostEqual(blocks["a1"], 15.2, places=9)
        self.assertAlmostEqual(blocks["a2"], 4.1, places=9)
        self.assertAlmostEqual(blocks["switches"], 0.1226, places=9)
        self.assertAlmostEqual(sum(blocks.values()), 33.6251, places=9)
        supply_split.check_sum(blocks, SPLIT)

    def test_sum_checked_both_ways(self):
        blocks = supply_split.block_figures(SPLIT, PROBES)
        for change in (0.05, -0.05):
            with self.assertRaises(supply.SupplyError):
                supply_split.check_sum(blocks, dict(SPLIT, vdda_ua=SPLIT["vdda_ua"] + change))
        doubled = dict(blocks, a2=2 * blocks["a2"])
        with self.assertRaises(supply.SupplyError):
            supply_split.check_sum(doubled, SPLIT)

    def test_unknown_block_fails(self):
        with self.assertRaises(supply.SupplyError):
            supply_split.block_figures(dict(SPLIT, clamp_vdda_ua=1.0), PROBES + [("V", "clamp", "VDDA")])


# The fake ngspice of the supply tests, with the split deck told apart by its title.
FAKE_SPLIT = FAKE_NGSPICE.replace(
    'name = "analog" if "analog part" in title else "logic"',
    'name = "split" if "by block" in title else "analog" if "analog part" in title else "logic"')


class Command(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(subprocess.run, ["rm", "-rf", self.folder])
        self.tools = os.path.join(self.folder, "bin")
        os.makedirs(self.tools)
        with open(os.path.join(self.tools, "ngspice"), "w") as handle:
            handle.write(FAKE_SPLIT)
        os.chmod(os.path.join(self.tools, "ngspice"), 0o755)
        self.run_folder = os.path.join(self.folder, "run")
        os.makedirs(self.run_folder)
        for name, text in (("header.spice", HEADER), ("cells.spice", "\n")):
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write(text)

    def run_bench(self, split=None, logic=None, mode=""):
        env = dict(os.environ, PATH=self.tools + os.pathsep + os.environ["PATH"],
                   FAKE_ANALOG=json.dumps(ANALOG), FAKE_LOGIC=json.dumps(logic or LOGIC),
                   FAKE_SPLIT=json.dumps(split or SPLIT), FAKE_MODE=mode, SIGNOFF_DIR=self.run_folder,
                   SIGNOFF_CORNER="tt", SIGNOFF_HEADER=os.path.join(self.folder, "header.spice"),
                   SIGNOFF_NETLIST=os.path.join(self.folder, "cells.spice"))
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply_split.py")], cwd=ROOT,
                              env=env, capture_output=True, text=True)

    def test_known_figures(self):
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        self.assertAlmostEqual(values["a1_ua"], 15.2, delta=1e-4)
        self.assertAlmostEqual(values["comparator_ua"], 7.3, delta=1e-4)
        self.assertAlmostEqual(values["sequencer_ua"], 1.6321, delta=1e-4)
        self.assertAlmostEqual(values["sum_ua"], 35.2572, delta=1e-4)
        self.assertAlmostEqual(values["analog_extracted_ua"], 33.6251, delta=1e-4)
        with open(os.path.join(self.run_folder, "split", "run.sp")) as handle:
            deck = handle.read()
        self.assertIn("kiezo_analog_split", deck)
        self.assertNotIn(".subckt kiezo_analog ", deck)

    def test_failures_print_no_figure(self):
        for mode in ("split:crash", "split:stop", "split:garbled", "logic:missing"):
            result = self.run_bench(mode=mode)
            self.assertEqual(result.returncode, 1, mode)
            self.assertNotIn("sum_ua", result.stdout, mode)
            self.assertIn("supply split failed", result.stderr, mode)

    def test_missing_block_fails(self):
        partial = {key: value for key, value in SPLIT.items() if key != "a2_vdda_ua"}
        result = self.run_bench(split=partial)
        self.assertEqual(result.returncode, 1)
        self.assertIn("a2_vdda_ua", result.stderr)

    def test_blocks_off_the_total_fail(self):
        result = self.run_bench(split=dict(SPLIT, a1_vdda_ua=30.4))
        self.assertEqual(result.returncode, 1)
        self.assertIn("sum to", result.stderr)

    def test_other_refresh_fails(self):
        result = self.run_bench(split=dict(SPLIT, start_us=23.6))
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
