# offset group bench tests

import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import offset_groups  # noqa: E402
from offset_groups import GroupError, group_netlist  # noqa: E402

CORE = os.path.join(HERE, "..", "build", "schematic", "kiezo_core.spice")

GROUPS = {
    "pair": {"amp_a": ["M1", "M2"]},
    "sources": {"amp_a": ["M3-M4"], "amp_b": ["R1"]},
    "rest": {"amp_a": ["C1"], "*": ["*"]},
}

NETLIST = """* cells
.subckt amp_a VDD VSS INP INN OUT
XM1 A INP T T sg13_lv_pmos w=8u l=1u ng=2 m=1
XM2 B INN T T sg13_lv_pmos w=8u l=1u ng=2 m=1
XM3 T BIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1 mm_ok=1
XM4 A BIAS VSS VSS sg13_lv_nmos
+ w=2u l=2u ng=1 m=1
XC1 OUT VSS cap_cmim w=6.3u l=6.3u m=1
.ends amp_a

.subckt amp_b VDD VSS P N
XR1 P N VSS rhigh w=0.5u l=44u m=1 b=0
.ends amp_b

.subckt top VDD VSS INP INN OUT
XA VDD VSS INP INN OUT amp_a
XB VDD VSS INP INN amp_b
XM9 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XC9 OUT VSS cparasitic C=3f
.ends top
"""


def line_of(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} lines for {name}")
    return lines[0]


def switched_off(text, name):
    return line_of(text, name).split()[-1] == "mm_ok=0"


class Edit(unittest.TestCase):

    def test_group_keeps_its_mismatch_and_the_rest_is_switched_off(self):
        text = group_netlist(NETLIST, "pair", GROUPS)
        self.assertFalse(switched_off(text, "XM1"))
        self.assertFalse(switched_off(text, "XM2"))
        for name in ("XM3", "XC1", "XR1", "XM9"):
            self.assertTrue(switched_off(text, name), name)
        # the pair's lines are as they were
        self.assertEqual(line_of(text, "XM1"), line_of(NETLIST, "XM1"))

    def test_group_spread_over_two_cells(self):
        text = group_netlist(NETLIST, "sources", GROUPS)
        self.assertFalse(switched_off(text, "XR1"))
        self.assertNotIn("mm_ok=0", line_of(text, "XM3"))
        self.assertIn("mm_ok=1", line_of(text, "XM3"))
        self.assertTrue(switched_off(text, "XM1"))
        self.assertTrue(switched_off(text, "XM9"))

    def test_rest_takes_every_other_cell(self):
        text = group_netlist(NETLIST, "rest", GROUPS)
        self.assertFalse(switched_off(text, "XM9"))
        self.assertFalse(switched_off(text, "XC1"))
        self.assertTrue(switched_off(text, "XM1"))
        self.assertTrue(switched_off(text, "XR1"))

    def test_existing_switch_is_replaced_not_repeated(self):
        line = line_of(group_netlist(NETLIST, "pair", GROUPS), "XM3")
        self.assertEqual(line.count("mm_ok"), 1)
        self.assertTrue(line.endswith("mm_ok=0"))

    def test_continued_line_is_joined_when_switched_off(self):
        text = group_netlist(NETLIST, "pair", GROUPS)
        self.assertEqual(line_of(text, "XM4"), "XM4 A BIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 mm_ok=0")
        self.assertNotIn("+ w=2u", text)

    def test_cell_calls_and_devices_without_a_draw_are_left_alone(self):
        text = group_netlist(NETLIST, "pair", GROUPS)
        for name in ("XA", "XB", "XC9"):
            self.assertEqual(line_of(text, name), line_of(NETLIST, name))

    def test_nothing_else_changes(self):
        text = group_netlist(NETLIST, "pair", GROUPS).splitlines()
        edited = {"XM3", "XM4", "XC1", "XR1", "XM9"}
        for line in NETLIST.splitlines():
            if line.startswith("+") or line.split()[:1] and line.split()[0] in edited:
                continue
            self.assertIn(line, text)

    def test_unknown_group(self):
        with self.assertRaises(GroupError):
            group_netlist(NETLIST, "loads", GROUPS)


class Claims(unittest.TestCase):

    def test_unclaimed_device_fails(self):
        text = NETLIST.replace(".ends amp_a", "XM5 B BIAS VSS VSS sg13_lv_nmos w=2u l=2u\n.ends amp_a")
        with self.assertRaisesRegex(GroupError, "XM5 in amp_a belongs to no group"):
            group_netlist(text, "pair", GROUPS)

    def test_unclaimed_plain_element_fails_too(self):
        text = NETLIST.replace(".ends amp_b", "R7 P N 1k\n.ends amp_b")
        with self.assertRaisesRegex(GroupError, "R7 in amp_b belongs to no group"):
            group_netlist(text, "pair", GROUPS)

    def test_device_claimed_twice_fails(self):
        groups = dict(GROUPS, pair={"amp_a": ["M1-M3"]})
        with self.assertRaisesRegex(GroupError, "XM3 in amp_a is claimed by pair and sources"):
            group_netlist(NETLIST, "pair", groups)

    def test_pattern_that_claims_nothing_fails(self):
        groups = dict(GROUPS, pair={"amp_a": ["M1", "M2", "M8"]})
        with self.assertRaisesRegex(GroupError, "pattern M8 of group pair claims nothing"):
            group_netlist(NETLIST, "pair", groups)

    def test_flat_core_without_the_cells_fails(self):
        text = NETLIST.replace("amp_a", "flat_core")
        with self.assertRaisesRegex(GroupError, "defines no amp_a"):
            group_netlist(text, "pair", GROUPS)

    def test_unknown_device_fails(self):
        text = NETLIST.replace("XM9 OUT INP VSS VSS sg13_lv_nmos", "XM9 OUT INP VSS VSS sg13_hv_weird")
        with self.assertRaisesRegex(GroupError, "sg13_hv_weird"):
            group_netlist(text, "pair", GROUPS)

    def test_transient_fallback_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        good, bad = os.path.join(folder, "good.log"), os.path.join(folder, "bad.log")
        with open(good, "w") as handle:
            handle.write("Note: Source stepping completed\nvos1_mv = 0.5\n")
        with open(bad, "w") as handle:
            handle.write("Note: Transient op started\nNote: Transient op finished successfully\nvos1_mv = 9\n")
        offset_groups.check_fallback([good])
        with self.assertRaisesRegex(GroupError, "bad.log: an operating point needed the transient fallback"):
            offset_groups.check_fallback([good, bad])

    def test_range_runs_over_one_prefix(self):
        matches = offset_groups.parse_pattern("M9-M20")
        self.assertTrue(matches("M9") and matches("m20") and matches("M15"))
        self.assertFalse(matches("M8") or matches("M21") or matches("R10") or matches("M1"))
        with self.assertRaises(GroupError):
            offset_groups.parse_pattern("M9-R20")
        with self.assertRaises(GroupError):
            offset_groups.parse_pattern("M20-M9")

    @unittest.skipUnless(os.path.isfile(CORE), "no schematic core built")
    def test_project_table_claims_the_schematic_core_once(self):
        with open(CORE) as handle:
            text = handle.read()
        kept = {}
        for group in offset_groups.GROUPS:
            edited = group_netlist(text, group)
            for cell, instances in offset_groups.cells_of(edited):
                if cell not in ("kiezo_input_amp", "kiezo_aux_amp"):
                    continue
                _, joined = offset_groups.logical_lines(edited)
                for instance, model, number in instances:
                    if model in offset_groups.MISMATCH_DEVICES and "mm_ok=0" not in joined[number][2]:
                        kept.setdefault((cell, instance), []).append(group)
        devices = {(cell, instance) for cell, instances in offset_groups.cells_of(text)
                   if cell in ("kiezo_input_amp", "kiezo_aux_amp")
                   for instance, model, _ in instances if model in offset_groups.MISMATCH_DEVICES}
        self.assertTrue(devices)
        self.assertEqual(set(kept), devices)
        self.assertEqual({key: groups for key, groups in kept.items() if len(groups) != 1}, {})

    def test_project_table_parses(self):
        for table in offset_groups.GROUPS.values():
            for patterns in table.values():
                for pattern in patterns:
                    offset_groups.parse_pattern(pattern)


if __name__ == "__main__":
    unittest.main()
