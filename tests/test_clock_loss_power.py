# ======================================================================
# test_clock_loss_power.py  clock-loss figures and power deck assembly
# ======================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import clock_loss_post  # noqa: E402
import measure  # noqa: E402
import power  # noqa: E402

VDD = 1.32


class ClockLossTest(unittest.TestCase):
    """Two stops of 100 us, the first in the feedback phase, the second in 3K."""

    STOPS = (20e-6, 120e-6, 160e-6, 260e-6)

    def write(self, folder, peak1, peak2, ekv_in_stop2=True, lost_in_stop1=True, end=300e-6):
        tstop1, tgo1, tstop2, tgo2 = self.STOPS
        time = np.linspace(0, end, 30001)
        stop1 = (time >= tstop1) & (time < tgo1)
        stop2 = (time >= tstop2) & (time < tgo2)
        xpos = np.where(stop1, -peak1, 0.0) + np.where(stop2, peak2, 0.0)
        e2p = np.where(stop1, VDD, 0.0)
        ekv = np.where(stop2 & ekv_in_stop2, VDD, 0.0)
        lost = np.where((stop1 & lost_in_stop1) | stop2, VDD, 0.0)
        columns = [xpos, e2p, np.zeros_like(time), ekv, lost, np.zeros_like(time), np.zeros_like(time)]
        np.savetxt(os.path.join(folder, "clock_loss.dat"),
                   np.column_stack([x for column in columns for x in (time, column)]))
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write("".join(f"{name} = {value}\n" for name, value in
                              zip(("tstop1", "tgo1", "tstop2", "tgo2"), self.STOPS)))

    def figures(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, **kwargs)
            return clock_loss_post.figures(folder, VDD)

    def test_known_excursion(self):
        self.assertAlmostEqual(self.figures(peak1=100.0, peak2=40.0)["mass_excursion_d0"], 0.05)

    def test_worst_stop_in_either_order(self):
        self.assertAlmostEqual(self.figures(peak1=40.0, peak2=300.0)["mass_excursion_d0"], 0.15)
        self.assertAlmostEqual(self.figures(peak1=300.0, peak2=40.0)["mass_excursion_d0"], 0.15)

    def test_guard_flags(self):
        figures = self.figures(peak1=10.0, peak2=10.0, lost_in_stop1=False)
        self.assertEqual((figures["guard_lost_stop1"], figures["guard_lost_stop2"]), (0, 1))

    def test_stop_outside_3k_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(peak1=10.0, peak2=10.0, ekv_in_stop2=False)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(peak1=10.0, peak2=10.0, end=200e-6)

    def test_missing_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                clock_loss_post.figures(folder, VDD)


class PowerDeckTest(unittest.TestCase):

    def test_includes_pulled_in_and_corner_lines_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "sub"))
            with open(os.path.join(folder, "top.sp"), "w") as handle:
                handle.write("* title\n.param vdd = 1.2\n.include sub/part.sp\nr1 a 0 1k\n.end\n")
            with open(os.path.join(folder, "sub", "part.sp"), "w") as handle:
                handle.write(".lib models.lib tt\nc1 a 0 1p\n.temp 27\n")
            text = power.flatten(os.path.join(folder, "top.sp"))
        self.assertIn("c1 a 0 1p", text)
        self.assertIn("r1 a 0 1k", text)
        for dropped in (".param vdd", ".lib", ".temp", ".end"):
            self.assertNotIn(dropped, text)

    def test_include_loop_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "a.sp"), "w") as handle:
                handle.write(".include a.sp\n")
            with self.assertRaises(RuntimeError):
                power.flatten(os.path.join(folder, "a.sp"))

    def test_missing_power_figure_fails(self):
        printed = {"power_analog": {"analog_uw": 250.0}, "power_logic": {"other_uw": 10.0}}
        saved = (power.run_deck, os.environ.get("SIGNOFF_DIR"))
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            power.run_deck = lambda name, body, where: printed[name]
            try:
                with self.assertRaises(SystemExit):
                    power.main()
                printed["power_logic"] = {"logic_uw": 10.0}
                power.main()
            finally:
                power.run_deck = saved[0]
                if saved[1] is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = saved[1]

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "a.sp"), "w") as handle:
                handle.write(".include nothere.sp\n")
            with self.assertRaises(OSError):
                power.flatten(os.path.join(folder, "a.sp"))


if __name__ == "__main__":
    unittest.main()
