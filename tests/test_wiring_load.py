# wiring load tests

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
SCRIPT = os.path.join(ROOT, "scripts", "wiring_load.py")
CASE = os.path.join(HERE, "cases", "wiring_small.spice")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wiring_load  # noqa: E402


def read_case():
    with open(CASE) as handle:
        return handle.read()


class Sums(unittest.TestCase):

    def test_known_totals(self):
        print("known totals of the small netlist")
        found = wiring_load.capacitors(read_case())
        self.assertEqual(len(found), 5)
        self.assertAlmostEqual(wiring_load.wiring_ff(found, "fp"), 5.75, places=9)
        self.assertAlmostEqual(wiring_load.wiring_ff(found, "fn"), 2.25, places=9)
        self.assertAlmostEqual(wiring_load.wiring_ff(found, "OUTP"), 1.8, places=9)

    def test_coupling_counts_on_either_end(self):
        print("coupling counted whichever node comes first")
        forward = wiring_load.capacitors("Ca a b 2e-15\nCb a 0 1e-15\n")
        backward = wiring_load.capacitors("Ca b a 2e-15\nCb 0 a 1e-15\n")
        self.assertAlmostEqual(wiring_load.wiring_ff(forward, "a"), 3.0, places=9)
        self.assertAlmostEqual(wiring_load.wiring_ff(backward, "a"), 3.0, places=9)
        self.assertAlmostEqual(wiring_load.wiring_ff(forward, "b"), 2.0, places=9)

    def test_names_ignore_case(self):
        print("net names in either case")
        found = wiring_load.capacitors(read_case())
        self.assertAlmostEqual(wiring_load.wiring_ff(found, "FP"), 5.75, places=9)
        self.assertAlmostEqual(wiring_load.wiring_ff(found, "outp"), 1.8, places=9)

    def test_suffixes(self):
        print("values with and without SPICE suffixes")
        self.assertAlmostEqual(wiring_load.farads("0.25f"), 0.25e-15, delta=1e-24)
        self.assertAlmostEqual(wiring_load.farads("2fF"), 2e-15, delta=1e-24)
        self.assertAlmostEqual(wiring_load.farads("1.5p"), 1.5e-12, delta=1e-21)
        self.assertAlmostEqual(wiring_load.farads("8.2451e-16"), 8.2451e-16, delta=1e-25)


class Failures(unittest.TestCase):

    def test_missing_net(self):
        print("a net without capacitors fails")
        found = wiring_load.capacitors(read_case())
        with self.assertRaises(wiring_load.WiringError):
            wiring_load.wiring_ff(found, "xa1_gp")

    def test_garbled_lines(self):
        print("garbled capacitor lines fail")
        for text in ("Cw0 fp VSSA\n", "Cw0 fp VSSA 4e-1x5\n", "Cw0 fp VSSA -4e-15\n", "* no capacitors\n", ""):
            with self.assertRaises(wiring_load.WiringError, msg=text):
                wiring_load.capacitors(text)

    def test_command(self):
        print("command line on the small netlist, then on a missing file")
        done = subprocess.run([sys.executable, SCRIPT, CASE, "fp", "fn"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("fp = 5.75 fF", done.stdout)
        self.assertIn("fn = 2.25 fF", done.stdout)
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "none.spice")
            done = subprocess.run([sys.executable, SCRIPT, missing, "fp"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        done = subprocess.run([sys.executable, SCRIPT, CASE, "fp", "gp"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
