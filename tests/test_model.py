# ======================================================================
# test_model.py  loop model against known answers
# ======================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop  # noqa: E402


class GainTest(unittest.TestCase):

    def test_ctov_gain(self):
        sensor, readout = loop.Sensor(), loop.Readout()
        drop = 1.0 * 1e-12 / (1e-12 + 5e-12 + readout.cs_extra + readout.cf1)
        self.assertAlmostEqual(loop.ctov_gain(sensor, readout), (1.0 - drop) / 0.5e-12, delta=1e6)
        # about 1.7 mV/fF
        self.assertAlmostEqual(loop.ctov_gain(sensor, readout) * 1e-15, 1.72e-3, delta=0.02e-3)

    def test_odac_lsb(self):
        self.assertAlmostEqual(loop.odac_lsb(loop.Sensor(), loop.Readout()), 0.25e-15, delta=0.0025e-15)


class LoopTest(unittest.TestCase):

    def settled_mean(self, accel_fs, **kwargs):
        sensor = loop.Sensor()
        state = loop.State(x=sensor.m * accel_fs * 8 * loop.G0 / sensor.k)
        bits, _, _ = loop.run(accel_fs * 8, 152, state=state, **kwargs)
        return loop.mean_fs(bits[24:])

    def test_positive_input(self):
        self.assertAlmostEqual(self.settled_mean(0.25), 0.25, delta=1 / 64 + 1e-9)

    def test_negative_input(self):
        self.assertAlmostEqual(self.settled_mean(-0.1875), -0.1875, delta=1 / 64 + 1e-9)

    def test_cancelled_mismatch(self):
        # 7.5 fF at SENP and the code that cancels it
        self.assertAlmostEqual(self.settled_mean(0.25, cmis=7.5e-15, odac_code=30), 0.25, delta=1 / 64 + 1e-9)

    def test_mismatch_with_wrong_code_sign_is_seen(self):
        # the wrong sign leaves 15 fF, over 1 g after softening
        self.assertGreater(abs(self.settled_mean(0.25, cmis=7.5e-15, odac_code=-30) - 0.25), 0.1)


if __name__ == "__main__":
    unittest.main()
