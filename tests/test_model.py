# ======================================================================
# test_model.py  loop model against known answers
# ======================================================================

import math
import os
import sys
import unittest
from dataclasses import replace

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


class ImpulseTest(unittest.TestCase):

    def ratio(self, hold, sensor=loop.Sensor(), readout=loop.Readout()):
        return loop.impulse_ratio(sensor, replace(readout, feedback_hold=hold))

    def level(self, readout=loop.Readout()):
        return readout.vcmi - loop.cm_drop(loop.Sensor(), readout)

    def test_without_lag(self):
        # the pulled side gives (1 us + h) VREF^2, the other h level^2 for a positive hold
        sensor = loop.Sensor(rp=0.0)
        level = self.level()
        self.assertEqual(self.ratio(0.0, sensor), 1.0)
        self.assertAlmostEqual(self.ratio(20e-9, sensor), 1 + 0.02 - 0.02 * level ** 2, delta=1e-12)
        self.assertAlmostEqual(self.ratio(-20e-9, sensor), 0.98, delta=1e-12)
        readout = loop.Readout(vref=0.8)
        level = self.level(readout)
        self.assertAlmostEqual(self.ratio(20e-9, sensor, readout), 1 + 0.02 - 0.02 * (level / 0.8) ** 2, delta=1e-12)

    def test_lag_without_hold(self):
        # the rise from the 1B level loses 2 (1 - L) tau less (1 - L)^2 tau / 2,
        # 3R returns tau / 2, and the unpulled side takes L^2 tau / 2
        level, tau = self.level(), 10e-9
        expected = 1 + (-2 * (1 - level) * tau + (1 - level) ** 2 * tau / 2 + tau / 2 - level ** 2 * tau / 2) / 1e-6
        self.assertAlmostEqual(self.ratio(0.0), expected, delta=1e-12)
        self.assertAlmostEqual(self.ratio(0.0), 0.99187, delta=1e-5)

    def test_hold_is_linear(self):
        # 10 ns returns 1% less the unpulled side's level^2, and 20 ns twice that
        level, base = self.level(), self.ratio(0.0)
        first, second = self.ratio(10e-9) - base, self.ratio(20e-9) - base
        self.assertAlmostEqual(first, 0.01 * (1 - level ** 2), delta=1e-9)
        self.assertAlmostEqual(second, 2 * first, delta=1e-9)
        self.assertAlmostEqual(self.ratio(-10e-9) - base, -0.01, delta=1e-9)

    def test_routing_of_another_sensor(self):
        # with the hold that makes the bench sensor exact, each ns of
        # 2 RP C0 above 10 ns takes about 0.08% of full scale
        readout = replace(loop.Readout(), feedback_hold=loop.hold_for_impulse(loop.Sensor(), loop.Readout(), 1.0))
        for rp, loss in [(7.5e3, 0.0041), (10e3, 0.0081)]:
            self.assertAlmostEqual(1 - self.ratio(readout.feedback_hold, loop.Sensor(rp=rp)), loss, delta=0.0002)

    def test_hold_for_impulse(self):
        sensor, readout = loop.Sensor(), loop.netlist_readout(1.2)
        for ratio, sign in [(1.003, 1), (0.985, -1), (1.0, 1)]:
            hold = loop.hold_for_impulse(sensor, readout, ratio)
            self.assertEqual(math.copysign(1, hold), sign)
            self.assertAlmostEqual(loop.impulse_ratio(sensor, replace(readout, feedback_hold=hold)), ratio,
                                   delta=1e-10)
        # without the lag: 1% more takes 10 ns over (1 - level^2)
        hold = loop.hold_for_impulse(loop.Sensor(rp=0.0), loop.Readout(), 1.01)
        self.assertAlmostEqual(hold, 10e-9 / (1 - self.level() ** 2), delta=1e-15)
        self.assertAlmostEqual(loop.hold_for_impulse(loop.Sensor(rp=0.0), loop.Readout(), 0.97), -30e-9,
                               delta=1e-15)

    def test_bad_ratio_fails(self):
        for ratio in (math.nan, math.inf, -1.0, 0.5, 0.8999, 1.1001):
            with self.assertRaises(ValueError):
                loop.hold_for_impulse(loop.Sensor(), loop.Readout(), ratio)

    def test_hold_within_one_tick(self):
        self.assertEqual(loop.Readout(feedback_hold=-124e-9).feedback_hold, -124e-9)
        for hold in (125e-9, -125e-9, 1e-6, math.nan):
            with self.assertRaises(ValueError):
                loop.Readout(feedback_hold=hold)
        with self.assertRaises(ValueError):
            replace(loop.Readout(), feedback_hold=130e-9)


class TickPartsTest(unittest.TestCase):

    def parts(self, tick, bs, dmod, hold):
        return loop.tick_parts(loop.Sensor(), loop.Readout(feedback_hold=hold), tick, bs, dmod)

    def test_late_ground(self):
        readout = loop.Readout()
        level = readout.vcmi - loop.cm_drop(loop.Sensor(), readout)
        self.assertEqual(self.parts(16, 0, True, 10e-9),
                         ((10e-9, 0.0, 1.0, level), (115e-9, 0.0, 1.0, 0.0)))
        self.assertEqual(self.parts(16, 1, True, 10e-9),
                         ((10e-9, 0.0, level, 1.0), (115e-9, 0.0, 0.0, 1.0)))
        self.assertEqual(self.parts(24, 1, False, 10e-9), ((10e-9, 0.0, 0.0, 1.0), (115e-9, 0.0, 0.0, 0.0)))
        self.assertEqual(self.parts(31, 0, True, 10e-9), ((10e-9, 0.0, 1.2, 1.2), (115e-9, 0.0, 0.0, 0.0)))
        self.assertEqual(self.parts(31, 0, False, 10e-9), ((125e-9, 0.0, 0.0, 0.0),))
        self.assertEqual(self.parts(23, 0, True, 10e-9), ((125e-9, 0.0, 1.0, 0.0),))

    def test_early_ground(self):
        self.assertEqual(self.parts(23, 0, True, -10e-9), ((115e-9, 0.0, 1.0, 0.0), (10e-9, 0.0, 0.0, 0.0)))
        self.assertEqual(self.parts(30, 1, True, -10e-9), ((115e-9, 0.0, 1.2, 1.2), (10e-9, 0.0, 0.0, 0.0)))
        self.assertEqual(self.parts(30, 1, False, -10e-9), ((125e-9, 0.0, 0.0, 0.0),))
        self.assertEqual(len(self.parts(16, 1, True, -10e-9)), 1)
        self.assertEqual(len(self.parts(24, 1, True, -10e-9)), 1)

    def test_no_hold(self):
        sensor, readout = loop.Sensor(), loop.Readout()
        for tick in range(loop.TICKS):
            self.assertEqual(loop.tick_parts(sensor, readout, tick, 1, True),
                             ((125e-9, *loop.tick_voltages(sensor, readout, tick, 1, True)),))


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
