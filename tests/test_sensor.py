# ======================================================================
# test_sensor.py  bench sensor against its specified behaviour
# ======================================================================

import unittest

import spice


class SensorTest(unittest.TestCase):

    def test_static_sensitivity(self):
        figures = spice.run("sensor_static.sp")
        self.assertAlmostEqual(figures["dc_ff"], 10.0, delta=0.1)

    def test_feedback_phase_is_full_scale(self):
        # 8 g of feedback against -8 g leaves the mass centred; 1% of full
        # scale would shift it by about 0.8 nm
        figures = spice.run("sensor_feedback.sp")
        self.assertLess(abs(figures["x_nm"]), 0.8)

    def test_softening(self):
        # 0.5 V on both electrodes lowers k by 2 c0 v^2 / d0^2
        expected = 0.781 / (0.781 - 2 * 1e-12 * 0.25 / 4e-12)
        figures = spice.run("sensor_softening.sp")
        self.assertGreater(figures["ratio"], 1.0)
        self.assertAlmostEqual(figures["ratio"], expected, delta=0.01 * expected)

    def test_pull_in_below_vref(self):
        figures = spice.run("sensor_pullin.sp")
        self.assertGreater(figures["v_pullin"], 0.95)
        self.assertLess(figures["v_pullin"], 0.97)


if __name__ == "__main__":
    unittest.main()
