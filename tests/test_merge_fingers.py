# ======================================================================
# test_merge_fingers.py  parallel fingers of an extracted netlist
# ======================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt amp a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=3u w=4u l=1u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=2u pre_layout=0
X4 a b cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends amp
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


class MergeFingersTest(unittest.TestCase):

    def test_parallel_fingers_become_one_device(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines()))
        self.assertEqual(sorted(merged), ["X0", "X2", "X3", "X4"])
        fields = merged["X0"].split()
        self.assertEqual(fields[1:5], ["a", "g", "vss", "vss"])
        params = dict(item.split("=") for item in fields[6:])
        self.assertEqual(params["m"], "2")
        # side a: 1p drain of X0 and 0.5p source of X1, per finger
        self.assertAlmostEqual(float(params["ad"]), 0.75e-12)
        self.assertAlmostEqual(float(params["pd"]), 3.5e-6)
        # side vss: 2p source of X0 and 3p drain of X1
        self.assertAlmostEqual(float(params["as"]), 2.5e-12)
        self.assertAlmostEqual(float(params["ps"]), 7e-6)

    def test_other_nets_and_sizes_stay_apart(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines()))
        self.assertIn("m=1", merged["X2"])
        self.assertIn("l=2u", merged["X3"])
        self.assertIn("m=1", merged["X3"])
        self.assertEqual(merged["X4"], "X4 a b cap_cmim l=10u w=10u")

    def test_capacitors_and_header_kept(self):
        lines = merge_fingers.merge(NETLIST.splitlines())
        self.assertIn("Cw0 a vss 1.5e-15", lines)
        self.assertEqual(lines[1], ".subckt amp a b g vdd vss")
        self.assertEqual(lines[-1], ".ends amp")

    def test_garbled_lines_fail(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 a g vss vss sg13_lv_nmos ad=1p pd=4u w=4u l=1u"])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 a g vss vss sg13_lv_nmos ad=1x pd=4u as=1p ps=4u w=4u l=1u"])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 a g vss vss sg13_lv_nmos ad=1p", "+ pd=4u as=1p ps=4u w=4u l=1u"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.main(os.path.join(folder, "absent.spice"), os.path.join(folder, "out.spice"))


if __name__ == "__main__":
    unittest.main()
