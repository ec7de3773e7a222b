# ======================================================================
# test_phase_loop.py  phase-stepped loop and corner model
# ======================================================================

import math
import os
import sys
import tempfile
import unittest
from dataclasses import replace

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


# ---------------------------------------------------------------- phases
class PlanTest(unittest.TestCase):

    def test_without_hold(self):
        tick = loop.TICK
        self.assertEqual(phase_loop.phase_plan(True),
                         (("1A", 8 * tick), ("1B", 7 * tick), ("1Q", tick), ("2", 8 * tick),
                          ("3R", 2 * tick), ("3K", 5 * tick), ("3Z", tick)))
        self.assertEqual(phase_loop.phase_plan(False),
                         (("1A", 8 * tick), ("1B", 7 * tick), ("1Q", tick), ("2", 8 * tick), ("3R", 8 * tick)))

    def test_hold_moves_ground_edges(self):
        late = dict(phase_loop.phase_plan(True, 12e-9))
        self.assertAlmostEqual(late["2H"], 12e-9, delta=1e-18)
        self.assertAlmostEqual(late["2"], 1e-6, delta=1e-18)
        self.assertAlmostEqual(late["3R"], 238e-9, delta=1e-18)
        self.assertAlmostEqual(late["3K"], 637e-9, delta=1e-18)
        self.assertAlmostEqual(late["3Z"], 113e-9, delta=1e-18)
        early = dict(phase_loop.phase_plan(True, -12e-9))
        self.assertNotIn("2H", early)
        self.assertAlmostEqual(early["2"], 988e-9, delta=1e-18)
        self.assertAlmostEqual(early["3R"], 262e-9, delta=1e-18)
        self.assertAlmostEqual(early["3K"], 613e-9, delta=1e-18)
        self.assertAlmostEqual(early["3Z"], 137e-9, delta=1e-18)
        self.assertAlmostEqual(dict(phase_loop.phase_plan(False, 12e-9))["3R"], 988e-9, delta=1e-18)

    def test_plan_fills_cycle(self):
        for dmod in (False, True):
            for hold in (0.0, 12e-9, -12e-9, 120e-9):
                total = sum(duration for _, duration in phase_loop.phase_plan(dmod, hold))
                self.assertAlmostEqual(total, phase_loop.CYCLE, delta=1e-18)


# ---------------------------------------------------------------- loop
# Bits of 1024 cycles, and the state after them, of the loop before the
# hold was modelled, at 2 g and -7.2 g with the netlist's capacitors, a
# cancelled 7.5 fF mismatch and 2 aF/rtHz of noise.
SAVED_RUNS = {
    -7.2: ("4000020040000000800008000008001000040000000101000001000000200800000040000000800100001000000080001000"
           "100000008000004000200000800080000080002000000200000400004000004000400010000004000001000002002000000200"
           "000080004000080000040000080004000000200010000400000080", -5.810817891609958e-10, -5.638196350455397e-05),
    2.0: ("6db59e6ecb6d9b9db6739dae9d9bcd9b75adb3b5b6757575aed56eb5b675abce75b95db675cead7573cbd5ccebd6e5d573cd769d"
          "b72eb9e6cf5a7ab6cf3ab5d9badb3cd5cde75736eacdbce5eb59db6ad79ceae9e755bd39d5d756e9aee73b6736bd35e6dadcdce6"
          "cf5cbd6b56eb6cdabdad376d3b8f99e5eb976b9ce77657ab", 8.557849766616438e-10, -0.00019348114916180442),
}


class LoopTest(unittest.TestCase):

    def test_same_as_saved_run_without_hold(self):
        sensor, readout = loop.Sensor(), loop.netlist_readout(1.2)
        lsb = loop.odac_lsb(sensor, readout)
        for accel, (bits, x, v) in SAVED_RUNS.items():
            record, state, _ = phase_loop.simulate(1024, accel_g=accel, sensor=sensor, readout=readout,
                                                   offsets=phase_loop.Offsets(lsb, lsb, noise=2e-18),
                                                   cmis=7.5e-15, code=30)
            self.assertEqual(np.packbits(record.bits.astype(np.uint8)).tobytes().hex(), bits)
            self.assertEqual((state.x, state.v), (x, v))

    def test_same_bits_as_tick_model(self):
        sensor = loop.Sensor()
        for hold in (0.0, 11e-9, -11e-9):
            readout = replace(loop.netlist_readout(1.2), feedback_hold=hold)
            lsb = loop.odac_lsb(sensor, readout)
            bits, trace, _ = loop.run(2.0, 120, sensor=sensor, readout=readout, cmis=7.5e-15, odac_code=30)
            record, _, _ = phase_loop.simulate(120, accel_g=2.0, sensor=sensor, readout=readout,
                                               offsets=phase_loop.Offsets(lsb, lsb), cmis=7.5e-15, code=30)
            self.assertEqual(int(np.sum(bits != record.bits)), 0)
            self.assertLess(np.max(np.abs(trace[:, 0] - record.position)), 0.02e-9)

    def test_full_scale_follows_impulse(self):
        # the mean of a long run is the input over the impulse ratio, 0.82%
        # high at 0.99187 and exact with the hold of a whole impulse
        sensor, readout = loop.Sensor(), loop.netlist_readout(1.2)
        shortfall = 1 / loop.impulse_ratio(sensor, readout) - 1
        self.assertAlmostEqual(shortfall, 0.0082, delta=0.0001)
        for hold, error in [(0.0, shortfall), (loop.hold_for_impulse(sensor, readout, 1.0), 0.0)]:
            record, _, _ = phase_loop.simulate(6000, accel_g=-7.2, sensor=sensor,
                                               readout=replace(readout, feedback_hold=hold))
            self.assertAlmostEqual(loop.mean_fs(record.bits) / -0.9 - 1, error, delta=0.001)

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
    "noise_cin_arthz": 2.2, "ctov_gain_mv_per_ff": 1.69, "impulse_ratio": 1.0,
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

    def test_impulse_sets_hold(self):
        for ratio, sign in [(1.0, 1), (1.004, 1), (0.99, -1)]:
            sensor, readout, _ = corner.corner_model(dict(PARAMETERS, impulse_ratio=ratio), 1.2)
            self.assertEqual(math.copysign(1, readout.feedback_hold), sign)
            self.assertAlmostEqual(loop.impulse_ratio(sensor, readout), ratio, delta=1e-10)
        for ratio in (math.nan, 0.5, -1.0):
            with self.assertRaises(ValueError):
                corner.corner_model(dict(PARAMETERS, impulse_ratio=ratio), 1.2)

    def test_window_errors(self):
        # 128 ones, then zeros: each window one count further from 1
        errors = corner.window_errors([1] * 128 + [0] * 3, 1.0)
        self.assertEqual(errors.tolist(), [0.0, 2 / 128, 4 / 128, 6 / 128])
        self.assertEqual(corner.window_errors([0] * 3 + [1] * 128, 1.0).tolist(), [6 / 128, 4 / 128, 2 / 128, 0.0])
        self.assertEqual(corner.window_errors([1, 0, 0, 1], -0.5, count=2).tolist(), [0.5, 0.5, 0.5])

    def test_loop_case(self):
        sensor, readout, offsets = corner.corner_model(PARAMETERS, 1.2)
        result = corner.loop_case(sensor, readout, offsets, 0.25, 7.5e-15)
        self.assertEqual(result["code"], 30)
        self.assertLessEqual(result["mean_error_fs"], 2 / 128 + 1e-9)
        self.assertEqual(result["window_error_fs"], result["mean_error_fs"])
        self.assertLess(result["mass_max_nm"], 20)
        self.assertGreater(result["mass_max_nm"], 0.1)

    def test_loop_case_windows(self):
        # the loop bench's case: every window after the warm-up holds the
        # input to a count; 2% short of impulse puts the mean 0.018 FS
        # further out
        accel_fs, windows = corner.LOOP_CASES["loop"], corner.LOOP_WINDOWS["loop"]
        sensor, readout, offsets = corner.corner_model(PARAMETERS, 1.2)
        result = corner.loop_case(sensor, readout, offsets, accel_fs, 7.5e-15, windows)
        self.assertLessEqual(result["window_error_fs"], 2 / 128 + 1e-9)
        self.assertGreaterEqual(result["window_error_fs"], result["mean_error_fs"])
        _, short, _ = corner.corner_model(dict(PARAMETERS, impulse_ratio=0.98), 1.2)
        result = corner.loop_case(sensor, short, offsets, accel_fs, 7.5e-15, windows)
        self.assertGreater(result["window_error_fs"], 2 / 128 + 1e-9)

    def test_loop_input_ramp(self):
        self.assertEqual(loop.ramp(3, -0.8, 4, 12), 0.0)
        self.assertAlmostEqual(loop.ramp(4, -0.8, 4, 12), -0.05)
        self.assertAlmostEqual(loop.ramp(11, -0.8, 4, 12), -0.75)
        self.assertEqual(loop.ramp(12, -0.8, 4, 12), -0.8)


if __name__ == "__main__":
    unittest.main()
