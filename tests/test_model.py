# ======================================================================
# test_model.py  loop model against known answers
# ======================================================================

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loop  # noqa: E402


class GainTest(unittest.TestCase):

    def test_ctov_gain(self):
        sensor, readout = loop.Sensor(), loop.Readout()
        drop = 1.0 * 1e-12 / (1e-12 + 5e-12 + readout.cs_extra + readout.cf1)
        expected = readout.ctov_scale * (1.0 - drop) / 0.5e-12
        self.assertAlmostEqual(loop.ctov_gain(sensor, readout), expected, delta=1e6)
        # the odac bench gives 1.685 mV/fF at typical
        self.assertAlmostEqual(loop.ctov_gain(sensor, loop.netlist_readout(1.2)) * 1e-15, 1.685e-3, delta=0.01e-3)

    def test_odac_lsb(self):
        # the odac bench gives 0.250, 0.273 and 0.226 fF at typical, slow and fast
        for area, lsb in [(1.5e-15, 0.250e-15), (1.65e-15, 0.273e-15), (1.35e-15, 0.226e-15)]:
            readout = loop.netlist_readout(1.2, area)
            self.assertAlmostEqual(loop.odac_lsb(loop.Sensor(), readout), lsb, delta=0.003e-15)

    def test_mim(self):
        # 0.5 pF drawn square is 18.26 um a side, 2.9 fF of it edge
        self.assertAlmostEqual(loop.mim(0.5e-12), 0.5029e-12, delta=0.0002e-12)
        self.assertAlmostEqual(loop.mim(0.5e-12, 1.65e-15), 0.5529e-12, delta=0.0002e-12)
        self.assertAlmostEqual(loop.odac_unit(), 3.386e-15, delta=0.001e-15)


class CtovTest(unittest.TestCase):

    def test_position_at_reset_and_strobe(self):
        # the imbalance at the end of 1A sees VREF - VCMI, the one at the
        # strobe VCMI less the common-mode fall
        sensor, readout = loop.Sensor(), loop.Readout(ctov_scale=1.0)
        drop = loop.cm_drop(sensor, readout)
        early = loop.ctov_output(sensor, readout, 1e-15, 0.0, 0.0) * readout.cf1
        late = loop.ctov_output(sensor, readout, 0.0, 1e-15, 0.0) * readout.cf1
        fixed = loop.ctov_output(sensor, readout, 0.0, 0.0, 1e-15) * readout.cf1
        self.assertAlmostEqual(early, 1e-15 * (1.0 - 1 / 3), delta=1e-19)
        self.assertAlmostEqual(late, 1e-15 * (1 / 3 - drop), delta=1e-19)
        self.assertAlmostEqual(fixed, early + late, delta=1e-19)

    def test_lagged_rms(self):
        ratio = 10e-9 / 125e-9
        # a step up loses 1.5 tau of the square, a step down keeps tau / 2 of it
        self.assertAlmostEqual(loop.lagged_rms(0.0, 1.0, 10e-9, 125e-9) ** 2, 1 - 1.5 * ratio)
        self.assertAlmostEqual(loop.lagged_rms(1.0, 0.0, 10e-9, 125e-9) ** 2, 0.5 * ratio)
        self.assertAlmostEqual(loop.lagged_rms(0.7, 0.7, 10e-9, 125e-9), 0.7)
        self.assertAlmostEqual(loop.lagged_rms(0.0, 1.0, 0.0, 125e-9), 1.0)


class LoopFeedTest(unittest.TestCase):

    def test_given_bits_are_fed_back(self):
        sensor = loop.Sensor()
        ones = np.ones(20, dtype=int)
        _, high, _ = loop.run(0.0, 20, sensor=sensor, bits=ones)
        _, low, _ = loop.run(0.0, 20, sensor=sensor, bits=0 * ones)
        # a one puts SENN at VREF and pulls the mass toward it, to negative x
        self.assertLess(high[-1, 0], -1e-9)
        self.assertGreater(low[-1, 0], 1e-9)
        self.assertAlmostEqual(high[-1, 0], -low[-1, 0], delta=0.05 * abs(low[-1, 0]))

    def test_first_cycle_is_lost(self):
        _, trace, _ = loop.run(2.0, 3, cmis=5e-15)
        self.assertEqual(trace[0, 1], 0.0)
        self.assertGreater(trace[1, 1], 5e-3)

    def test_too_few_bits_fail(self):
        with self.assertRaises(ValueError):
            loop.run(0.0, 5, bits=[1, 0])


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
