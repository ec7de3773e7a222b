# ======================================================================
# test_phase_loop.py  phase-stepped loop and corner model
# ======================================================================

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import corner  # noqa: E402
import loop  # noqa: E402
import phase_loop  # noqa: E402
from offset import OffsetLoop  # noqa: E402


# ---------------------------------------------------------------- mechanics
class AdvanceTest(unittest.TestCase):

    def test_free_oscillator(self):
        # no voltage: x'' + w0/Q x' + w0^2 x = 0 from 1 nm at rest, a
        # quarter of the damped period later
        sensor = loop.Sensor()
        w0 = math.sqrt(sensor.k / sensor.m)
        alpha = w0 / (2 * sensor.q)
        wd = math.sqrt(w0 * w0 - alpha * alpha)
        t = math.pi / 2 / wd
        x, v = phase_loop.advance(sensor, 1e-9, 0.0, 0.0, 0.0, 0.0, t)
        self.assertAlmostEqual(x, 1e-9 * math.exp(-alpha * t) * alpha / wd, delta=1e-15)
        self.assertAlmostEqual(v, -1e-9 * math.exp(-alpha * t) * w0 * w0 / wd, delta=1e-9 * 1e-3)

    def test_against_runge_kutta(self):
        # one feedback phase toward SENN from 3 nm, in both directions
        sensor = loop.Sensor()
        for square_p, square_n in [(0.0, 1.0), (1.0, 0.0)]:
            state = loop.State(x=3e-9, v=1e-4)
            for _ in range(8):
                loop.advance(sensor, state, 0.5, math.sqrt(square_p), math.sqrt(square_n), loop.TICK, steps=8)
            x, v = phase_loop.advance(sensor, 3e-9, 1e-4, 0.5 * loop.G0, square_p, square_n, 1e-6)
            self.assertAlmostEqual(x, state.x, delta=1e-14)
            self.assertAlmostEqual(v, state.v, delta=1e-8)
            self.assertNotAlmostEqual(x, 3e-9 + 1e-4 * 1e-6, delta=1e-13)

    def test_negative_stiffness(self):
        # 1.32 V on both electrodes is an electrostatic spring of 1.12 k, so
        # a mass off centre runs away from it
        sensor = loop.Sensor()
        x, _ = phase_loop.advance(sensor, 1e-9, 0.0, 0.0, 1.32 ** 2, 1.32 ** 2, 20e-6)
        self.assertGreater(x, 1e-9)
        x, _ = phase_loop.advance(sensor, 1e-9, 0.0, 0.0, 0.0, 0.0, 20e-6)
        self.assertLess(x, 1e-9)

    def test_mean_square(self):
        ratio = 10e-9 / 1e-6
        square, end = phase_loop.mean_square(0.0, 1.0, 10e-9, 1e-6)
        self.assertAlmostEqual(square, 1 - 1.5 * ratio, delta=1e-9)
        self.assertAlmostEqual(end, 1.0, delta=1e-9)
        square, end = phase_loop.mean_square(1.0, 0.0, 10e-9, 1e-6)
        self.assertAlmostEqual(square, 0.5 * ratio, delta=1e-9)
        square, end = phase_loop.mean_square(0.0, 1.0, 10e-9, 10e-9)
        self.assertAlmostEqual(end, 1 - math.exp(-1), delta=1e-12)


# ---------------------------------------------------------------- loop
class LoopTest(unittest.TestCase):

    def test_same_bits_as_tick_model(self):
        sensor, readout = loop.Sensor(), loop.netlist_readout(1.2)
        lsb = loop.odac_lsb(sensor, readout)
        bits, trace, _ = loop.run(2.0, 120, sensor=sensor, readout=readout, cmis=7.5e-15, odac_code=30)
        record, _, _ = phase_loop.simulate(120, accel_g=2.0, sensor=sensor, readout=readout,
                                           offsets=phase_loop.Offsets(lsb, lsb), cmis=7.5e-15, code=30)
        self.assertEqual(int(np.sum(bits != record.bits)), 0)
        self.assertLess(np.max(np.abs(trace[:, 0] - record.position)), 0.02e-9)

    def test_signed_lsb(self):
        offsets = phase_loop.Offsets(lsb_positive=0.2e-15, lsb_negative=0.3e-15)
        self.assertAlmostEqual(offsets.odac(2), 0.4e-15)
        self.assertAlmostEqual(offsets.odac(-2), -0.6e-15)
        swapped = phase_loop.Offsets(lsb_positive=0.3e-15, lsb_negative=0.2e-15)
        self.assertAlmostEqual(swapped.odac(2), 0.6e-15)

    def test_dmod_follows_period(self):
        record, _, _ = phase_loop.simulate(4, start_cycle=510)
        self.assertEqual(record.dmod.tolist(), [1, 1, 0, 0])
        record, _, _ = phase_loop.simulate(3, start_cycle=1023)
        self.assertEqual(record.dmod.tolist(), [0, 1, 1])
        self.assertEqual(record.period_start.tolist(), [0, 1, 0])
        record, _, _ = phase_loop.simulate(3, start_cycle=1023, mod_enable=False)
        self.assertEqual(record.dmod.tolist(), [0, 0, 0])

    def test_offset_loop_sign(self):
        # one-period windows; the code moves toward the mismatch in both signs
        for cmis, sign in [(5e-15, 1), (-5e-15, -1)]:
            offset_loop = OffsetLoop(0)
            record, _, _ = phase_loop.simulate(6 * phase_loop.PERIOD, cmis=cmis, offset_loop=offset_loop,
                                               offsets=phase_loop.Offsets(noise=2e-18))
            self.assertGreater(sign * offset_loop.accumulator, 3 * 32)
            self.assertEqual(record.codes[0], 0)


# ---------------------------------------------------------------- corner model
PARAMETERS = {
    "mim_density": 1.0, "ota_gain_db": 66.0, "ota_cin_ff": 150.0, "ctov_tau_ns": 40.0,
    "lsb_n_ff": 0.25, "lsb_p_ff": 0.25, "offset_ff": 0.0, "dmod_shift_af": 0.0,
    "noise_cin_arthz": 2.2, "ctov_gain_mv_per_ff": 1.69,
}


class CornerTest(unittest.TestCase):

    def test_ctov_scale(self):
        sensor, readout = loop.Sensor(), loop.Readout()
        self.assertAlmostEqual(corner.ctov_scale(sensor, readout, 1e12, 0.1e-12, 8e-12, 1e-12), 1.0, delta=1e-9)
        # gain 1000, no gate capacitance: 1 / (1 + (Cs + CF1) / (1000 CF1))
        c_sum = sensor.c0 + sensor.cp + readout.cs_extra
        expected = 1 / (1 + (c_sum + readout.cf1) / (1000 * readout.cf1))
        self.assertAlmostEqual(corner.ctov_scale(sensor, readout, 1000, 0.0, 8e-12, 1e-12), expected, delta=1e-9)
        # the gate loads the hold capacitor, so the scale falls
        self.assertLess(corner.ctov_scale(sensor, readout, 1000, 1e-12, 8e-12, 1e-12), expected)

    def test_gain_follows_mim_density(self):
        _, low, _ = corner.corner_model(dict(PARAMETERS, mim_density=0.9), 1.32)
        _, high, _ = corner.corner_model(dict(PARAMETERS, mim_density=1.1), 1.08)
        self.assertGreater(loop.ctov_gain(loop.Sensor(), low), 1.08 * loop.ctov_gain(loop.Sensor(), high))

    def test_parameters_reach_offsets(self):
        _, _, offsets = corner.corner_model(dict(PARAMETERS, lsb_n_ff=0.2, lsb_p_ff=0.3, offset_ff=-0.1,
                                                 dmod_shift_af=5.0), 1.2)
        self.assertAlmostEqual(offsets.lsb_positive, 0.2e-15)
        self.assertAlmostEqual(offsets.lsb_negative, 0.3e-15)
        self.assertAlmostEqual(offsets.ctov, -0.1e-15)
        self.assertAlmostEqual(offsets.dmod_shift, 5e-18)

    def test_netlist_capacitors(self):
        drawn = corner.netlist_capacitors()
        self.assertAlmostEqual(drawn["cf1"], 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(drawn["ch1"], 8.0e-12, delta=1e-18)
        self.assertAlmostEqual(drawn["cf3"], 0.05e-12, delta=1e-18)
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "values.sp")
        with open(path, "w") as handle:
            handle.write(".param cf1 = 550f\n.param ch1 = 8p\n.param ci2 = 0.25p\n.param cf2 = 1p\n"
                         ".param cf3 = 0.05p\n.param ci32 = 0.04p\n.param cff21 = 0.8p\n.param cff22 = 0.1p\n")
        self.assertAlmostEqual(corner.netlist_capacitors(path)["cf1"], 0.55e-12, delta=1e-18)
        with open(path, "a") as handle:
            handle.write(".param cf1 = 0.5p\n")
        with self.assertRaises(ValueError):
            corner.netlist_capacitors(path)
        with open(path, "w") as handle:
            handle.write(".param cf1 = half\n")
        with self.assertRaises(ValueError):
            corner.netlist_capacitors(path)

    def test_missing_parameter_fails(self):
        broken = dict(PARAMETERS)
        del broken["ota_cin_ff"]
        with self.assertRaises(KeyError):
            corner.corner_model(broken, 1.2)

    def test_loop_case(self):
        sensor, readout, offsets = corner.corner_model(PARAMETERS, 1.2)
        result = corner.loop_case(sensor, readout, offsets, 0.25, 7.5e-15)
        self.assertEqual(result["code"], 30)
        self.assertLessEqual(result["mean_error_fs"], 2 / 128 + 1e-9)
        self.assertLess(result["mass_max_nm"], 20)
        self.assertGreater(result["mass_max_nm"], 0.1)


if __name__ == "__main__":
    unittest.main()
