# booster cut netlist tests

import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
SCRIPT = os.path.join(ROOT, "scripts", "booster_open.awk")
AMP = os.path.join(HERE, "cases", "booster_amp.spice")
CORE = os.path.join(HERE, "cases", "booster_core.spice")
COUNTS = re.compile(r"^\.param booster_cut_p=(\d+) booster_cut_n=(\d+) booster_core_cut=(\d+)$", re.MULTILINE)


def cut(amp_text, core_text):
    with tempfile.TemporaryDirectory() as folder:
        amp = os.path.join(folder, "amp.spice")
        core = os.path.join(folder, "core.spice")
        with open(amp, "w") as handle:
            handle.write(amp_text)
        with open(core, "w") as handle:
            handle.write(core_text)
        result = subprocess.run(["awk", "-f", SCRIPT, amp, core], capture_output=True, text=True, check=True)
    return result.stdout


def counts(text):
    found = COUNTS.findall(text)
    assert len(found) == 1, text
    return tuple(int(value) for value in found[0])


def read(path):
    with open(path) as handle:
        return handle.read()


def device(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, (name, lines)
    return lines[0]


class Cut(unittest.TestCase):

    def test_each_cascode_gate_moves_and_nothing_else(self):
        print("cutting the reduced amplifier and core")
        text = cut(read(AMP), read(CORE))
        self.assertEqual(counts(text), (1, 1, 1))
        self.assertEqual(device(text, "XM23")[1:5], ["OUTP", "GPC", "FP", "VSSA"])
        self.assertEqual(device(text, "XM24")[1:5], ["OUTN", "GNC", "FN", "VSSA"])
        self.assertEqual(device(text, "XM23")[5:], ["sg13_lv_nmos", "w=24u", "l=2u", "ng=4", "m=1"])
        self.assertEqual(device(text, "XM42")[1], "GP")
        self.assertEqual(device(text, "XM44")[1:3], ["GP", "GP"])
        self.assertEqual(device(text, "XC8")[1], "GP")
        self.assertEqual(device(text, "XC9")[1], "GN")
        self.assertNotIn("GNC", " ".join(device(text, "XM23")))
        self.assertIn(".subckt kiezo_input_amp_open ", text)
        self.assertIn(".subckt kiezo_core_open ", text)
        self.assertIn(".ends kiezo_core_open", text)
        self.assertEqual(device(text, "XA1")[-1], "kiezo_input_amp_open")
        self.assertEqual(device(text, "XA2")[-1], "kiezo_aux_amp")

    def test_missed_cut_counts_zero(self):
        print("cutting an amplifier whose P cascode gate is on another net")
        amp = read(AMP).replace("XM23 OUTP GP FP", "XM23 OUTP GX FP")
        self.assertEqual(counts(cut(amp, read(CORE))), (0, 1, 1))
        print("cutting an amplifier without the N cascode")
        amp = "\n".join(line for line in read(AMP).splitlines() if not line.startswith("XM24 "))
        self.assertEqual(counts(cut(amp, read(CORE))), (1, 0, 1))

    def test_double_cut_counts_two(self):
        print("cutting an amplifier with the N cascode twice")
        amp = read(AMP).replace("XM45 ", "XM24 OUTN GN FN VSSA sg13_lv_nmos w=24u l=2u ng=4 m=1\nXM45 ")
        self.assertEqual(counts(cut(amp, read(CORE))), (1, 2, 1))

    def test_core_without_amplifier_counts_zero(self):
        print("cutting with a core that does not place A1")
        core = read(CORE).replace(" kiezo_input_amp\n", " kiezo_other_amp\n")
        self.assertEqual(counts(cut(read(AMP), core))[2], 0)
        print("cutting empty netlists")
        self.assertEqual(counts(cut("", "")), (0, 0, 0))


if __name__ == "__main__":
    unittest.main()
