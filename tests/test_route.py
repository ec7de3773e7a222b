# ======================================================================
# test_route.py  report parsers of the flow script
# ======================================================================

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import route  # noqa: E402
from route import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class SlackTest(unittest.TestCase):

    def test_setup_slack(self):
        self.assertAlmostEqual(route.worst_slack(case("route_timing_slow.log"), "max"), 8.7165, places=6)

    def test_negative_hold_slack(self):
        self.assertAlmostEqual(route.worst_slack(case("route_timing_fast_negative.log"), "min"), -0.0375,
                               places=6)

    def test_wrong_kind_fails(self):
        with self.assertRaises(FlowError):
            route.worst_slack(case("route_timing_slow.log"), "min")

    def test_no_path_fails(self):
        with self.assertRaises(FlowError):
            route.worst_slack(case("route_timing_unannotated.log"), "max")

    def test_garbled_fails(self):
        with self.assertRaises(FlowError):
            route.worst_slack("worst slack max 8.7O\n", "max")
        with self.assertRaises(FlowError):
            route.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")

    def test_missing_fails(self):
        with self.assertRaises(FlowError):
            route.worst_slack("", "max")


class RegisterTest(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(route.register_counts(case("route_timing_slow.log")), (43, 43))
        self.assertEqual(route.register_counts(case("route_timing_fast_negative.log")), (43, 41))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(FlowError):
            route.register_counts("worst slack max 1.0\n")
        with self.assertRaises(FlowError):
            route.register_counts("registers 43 x\n")


class AnnotationTest(unittest.TestCase):

    def test_dummy_loads_only(self):
        pins = route.unannotated_drivers(case("route_timing_slow.log"))
        self.assertEqual(pins, ["clkload0/Y", "clkload1/Y"])
        self.assertFalse([pin for pin in pins if not route.DUMMY_LOAD.match(pin)])

    def test_logic_driver_is_kept(self):
        pins = route.unannotated_drivers(case("route_timing_unannotated.log"))
        self.assertEqual([pin for pin in pins if not route.DUMMY_LOAD.match(pin)], ["_187_/Y"])

    def test_none(self):
        self.assertEqual(route.unannotated_drivers(case("route_timing_fast_negative.log")), [])

    def test_cut_or_missing_fails(self):
        with self.assertRaises(FlowError):
            route.unannotated_drivers("Found 3 unannotated drivers.\n clkload0/Y\n")
        with self.assertRaises(FlowError):
            route.unannotated_drivers("registers 43 43\n")


class ViolationTest(unittest.TestCase):

    def test_last_router_count(self):
        self.assertEqual(route.route_violations(case("route_detail.log")), 2)
        rising = "[INFO DRT-0199]   Number of violations = 1.\n[INFO DRT-0199]   Number of violations = 4.\n"
        self.assertEqual(route.route_violations(rising), 4)

    def test_router_missing_or_garbled_fails(self):
        with self.assertRaises(FlowError):
            route.route_violations("[INFO DRT-0180] Post processing.\n")
        with self.assertRaises(FlowError):
            route.route_violations("[INFO DRT-0199]   Number of violations = many.\n")

    def test_drc_markers(self):
        self.assertEqual(route.drc_markers(case("route_drc.rpt")), 3)
        self.assertEqual(route.drc_markers(""), 0)

    def test_drc_garbled_fails(self):
        with self.assertRaises(FlowError):
            route.drc_markers("violation type: Short\n\tsrcs: net:a net:b\n")
        with self.assertRaises(FlowError):
            route.drc_markers("Segmentation fault\n")

    def test_antennas(self):
        self.assertEqual(route.antenna_violations(case("route_antennas.log")), 2)

    def test_antennas_missing_fails(self):
        with self.assertRaises(FlowError):
            route.antenna_violations(case("route_detail.log"))


class CellTest(unittest.TestCase):

    def test_netlist(self):
        cells = route.netlist_cells(case("route_netlist.v"))
        self.assertEqual(cells, {"_131_": "sg13g2_buf_8", "_140_": "sg13g2_nand2_1",
                                 "_220_": "sg13g2_tiehi", "phases.cycle[0]$_DFFE_PN1P_": "sg13g2_dfrbpq_1"})

    def test_removed_buffer_and_tie_pass(self):
        netlist = route.netlist_cells(case("route_netlist.v"))
        layout = route.layout_cells(case("route_cells.txt"))
        self.assertIn("phases.cycle[0]$_DFFE_PN1P_", layout)
        self.assertEqual(route.missing_cells(netlist, layout), [])

    def test_removed_delay_cell_passes(self):
        netlist = route.netlist_cells(case("route_netlist.v").replace("sg13g2_buf_8 _131_", "sg13g2_dlygate4sd2_1 _131_"))
        layout = route.layout_cells(case("route_cells.txt"))
        self.assertEqual(netlist["_131_"], "sg13g2_dlygate4sd2_1")
        self.assertEqual(route.missing_cells(netlist, layout), [])

    def test_lost_register_and_unplaced_cell_found(self):
        netlist = route.netlist_cells(case("route_netlist.v"))
        layout = route.layout_cells(case("route_cells.txt").replace(
            "cell sg13g2_dfrbpq_1 phases.cycle\\[0\\]$_DFFE_PN1P_ PLACED\n", "").replace(
            "input1 PLACED", "input1 UNPLACED"))
        self.assertEqual(route.missing_cells(netlist, layout), ["input1", "phases.cycle[0]$_DFFE_PN1P_"])

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(FlowError):
            route.netlist_cells("module argkmod_digital ();\nendmodule\n")
        with self.assertRaises(FlowError):
            route.layout_cells("")
        with self.assertRaises(FlowError):
            route.layout_cells("cell sg13g2_inv_1 _170_\n")


if __name__ == "__main__":
    unittest.main()
