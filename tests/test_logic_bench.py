# ======================================================================
# test_logic_bench.py  stimulus and report handling of the logic bench
# ======================================================================

import os
import sys
import tempfile
import unittest
from fractions import Fraction

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import logic  # noqa: E402
import model_bitstreams  # noqa: E402

REPORT = "case dr4_preset\ncycles 21504\nfailures 3\nunknown_outputs 2\nend\n"


class ReportTest(unittest.TestCase):

    def test_known_report(self):
        self.assertEqual(logic.parse_report(REPORT),
                         {"case": "dr4_preset", "cycles": 21504, "failures": 3, "unknown_outputs": 2})

    def test_garbled_reports(self):
        for text in ["", REPORT.replace("end\n", ""), REPORT.replace("failures 3\n", ""),
                     REPORT.replace("failures 3", "failures x"), REPORT.replace("failures 3", "failures -3"),
                     REPORT.replace("cycles 21504\n", "cycles 21504\ncycles 1\n"),
                     REPORT.replace("end", "end\nfailures 0"), "failures = 0\nend\n",
                     REPORT.replace("unknown_outputs 2", "unknowns 2")]:
            with self.assertRaises(ValueError):
                logic.parse_report(text)


class StepsTest(unittest.TestCase):

    def test_pins_reach_the_next_cycle(self):
        pins = [logic.Pins(1), logic.Pins(0, mod_en=0), logic.Pins(1, preset=1, code=-5), logic.Pins(0)]
        rows = list(logic.steps(pins))
        # bs, dmod, period_start, enable, preset
        self.assertEqual(rows, [(1, 1, 1, 1, None), (0, 1, 0, 1, None), (1, 0, 0, 0, -5), (0, 1, 0, 0, None)])

    def test_modulation_halves(self):
        self.assertEqual([logic.modulation(cycle, 1) for cycle in (0, 511, 512, 1023, 1024)], [1, 1, 0, 0, 1])
        self.assertEqual(logic.modulation(3, 0), 0)

    def test_sigma_delta(self):
        self.assertEqual(list(logic.sigma_delta([0.25] * 8)), [0, 0, 0, 1, 0, 0, 0, 1])
        self.assertEqual(sum(logic.sigma_delta([0.75] * 400)), 300)

    def test_counted_excess(self):
        for excess in (0, 2, 5):
            bits = logic.counted(2048, excess)
            xor_count = sum(bit ^ logic.modulation(cycle, 1) for cycle, bit in enumerate(bits))
            self.assertEqual(xor_count - 1024, excess)
            self.assertEqual(sum(bits), 1024 + excess)

    def test_biased_window_excess(self):
        # 1/64 of a 1024-cycle window is an excess of +16, clamped to +4
        case = logic.offset_case("biased", logic.pins_of(logic.biased(1024, 1 / 64)), 0)
        loop = logic.offset.OffsetLoop(0)
        for bs, dmod, start, enable, _, _, _ in case.rows:
            loop.step(bs, dmod, start, enable)
        self.assertEqual(loop.accumulator, 128)
        case = logic.offset_case("biased", logic.pins_of(logic.biased(1024, -1 / 512)), 0)
        self.assertEqual([row[-1] for row in case.rows[-1:]], [-1])


class StimulusTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "case.stim")
        pins = logic.pins_of(logic.biased(1100, 1 / 512))
        pins[40].preset = 1
        pins[40].code = -7
        self.case = logic.offset_case("round_trip", pins, 0, hold_accumulator=(0, 1022),
                                      accumulator_start=-64)

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        logic.write_stimulus(self.path, self.case)
        case = logic.read_stimulus(self.path)
        self.assertEqual((case.name, case.window_log2, case.rows), ("round_trip", 0, self.case.rows))
        self.assertEqual(case.properties, {"hold_accumulator": (0, 1022), "accumulator_start": -64})
        self.assertEqual(case.rows[40][4:], (1, -7, -7))

    def test_wrong_code_fails(self):
        self.case.rows[1050] = self.case.rows[1050][:6] + (self.case.rows[1050][6] + 1,)
        logic.write_stimulus(self.path, self.case)
        with self.assertRaises(ValueError):
            logic.read_stimulus(self.path)

    def test_garbled_files_fail(self):
        logic.write_stimulus(self.path, self.case)
        with open(self.path) as handle:
            text = handle.read()
        for garbled in [text.replace("rows 1100", "rows 1099"), text.replace("columns ", "cols "),
                        text.replace("window_log2 0\n", ""), text + "1 0 0 1 0\n", text + "\n",
                        text.replace("\n0 1 0 1 0 0 0\n", "\n0 1 0 1 0 0 x\n", 1)]:
            with open(self.path, "w") as handle:
                handle.write(garbled)
            with self.assertRaises(ValueError):
                logic.read_stimulus(self.path)


class BitstreamTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "case.bits")
        # 600 bits: ones at cycles 0, 3 and 257, the rest zeros
        self.bits = [0] * 600
        for cycle in (0, 3, 257):
            self.bits[cycle] = 1
        model_bitstreams.write(self.path, "known", 0, Fraction(-3, 8), self.bits)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_bits(self):
        case = logic.read_bitstream(self.path)
        self.assertEqual((case.name, case.window_log2, case.properties["target"]), ("known", 0, (-3, 8)))
        self.assertEqual([row[0] for row in case.rows], self.bits)
        self.assertEqual([row[1] for row in case.rows][510:514], [1, 1, 0, 0])
        self.assertEqual(case.rows[0][2:4], (1, 1))

    def test_garbled_files_fail(self):
        with open(self.path) as handle:
            text = handle.read()
        lines = text.splitlines()
        for garbled in [text.replace("cycles 600", "cycles 900"), text.replace("target -3 8", "target -3"),
                        text.replace("target -3 8", "target 3 0"), text.replace("case known\n", ""),
                        "\n".join(lines[:-1]) + "\n", text.replace(lines[-1], "f" * 23), text + "\n"]:
            with open(self.path, "w") as handle:
                handle.write(garbled)
            with self.assertRaises(ValueError, msg=garbled[:80]):
                logic.read_bitstream(self.path)


if __name__ == "__main__":
    unittest.main()
