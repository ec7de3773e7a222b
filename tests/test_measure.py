# ======================================================================
# test_measure.py  waveform measurements against known answers
# ======================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import ctov_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
# what the C-to-V decks echo: the mismatch, VREF and CF1
DECK_LOG = "cmis_ff = 20\nvref_v = 1\ncf1_pf = 0.5\n"


def square(time, edges_high, width):
    return np.where(np.any([(time >= t) & (time < t + width) for t in edges_high], axis=0), VDD, 0.0)


class EdgeTest(unittest.TestCase):

    def test_rising_edge_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        signal = np.array([0.0, 0.0, 1.2, 1.2])
        self.assertAlmostEqual(measure.rising_edges(time, signal, 0.3)[0], 1.25)

    def test_falling_edge_found(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        signal = np.array([1.2, 1.2, 0.0, 1.2])
        self.assertTrue(np.allclose(measure.falling_edges(time, signal, 0.3), [1.75]))

    def test_falling_edge_ignored(self):
        time = np.array([0.0, 1.0, 2.0])
        signal = np.array([1.2, 0.0, 0.0])
        self.assertEqual(len(measure.rising_edges(time, signal, 0.6)), 0)


class BitstreamTest(unittest.TestCase):

    def setUp(self):
        self.bits = [1, 1, 0, 1, 0, 1, 1, 1]
        self.time = np.linspace(0, 40e-6, 40001)
        strobes = [4e-6 * n + 2e-6 for n in range(len(self.bits))]
        self.strobe = square(self.time, strobes, 125e-9)
        # BS takes its new value at the strobe edge and holds for a cycle
        self.bs = np.zeros_like(self.time)
        for start, bit in zip(strobes, self.bits):
            self.bs[self.time >= start] = bit * VDD

    def test_bits_read_after_each_strobe(self):
        bits, _ = measure.bitstream(self.time, self.bs, self.strobe, VDD)
        self.assertEqual(list(bits), self.bits)

    def test_mean_sign_and_scale(self):
        self.assertAlmostEqual(measure.mean_fs([1, 1, 1, 0]), 0.5)
        self.assertAlmostEqual(measure.mean_fs([0, 0, 0, 1]), -0.5)
        self.assertAlmostEqual(measure.mean_fs(self.bits), 0.5)

    def test_short_bitstream_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.window([1, 0, 1], 2, 4)

    def test_empty_bitstream_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_fs([])


class WindowTest(unittest.TestCase):

    def test_first_reversal(self):
        self.assertEqual(measure.first_reversal([0, 0, 0, 1, 0, 1], -0.5), 3)
        self.assertEqual(measure.first_reversal([1, 1, 0, 1, 0, 0], 0.5), 2)
        with self.assertRaises(measure.MeasureError):
            measure.first_reversal([0, 0, 0, 0], -0.5)
        with self.assertRaises(measure.MeasureError):
            measure.first_reversal([0, 2, 1], -0.5)

    def test_window_errors_known(self):
        # windows of four from bit 2: 0.5, 0 and -0.5
        bits = [0, 0, 1, 1, 1, 0, 0, 0]
        errors = measure.window_errors(bits, 0.25, 2, 4)
        self.assertTrue(np.allclose(errors, [0.25, 0.25, 0.75]))
        self.assertTrue(np.allclose(measure.window_errors(bits, -0.25, 2, 4), [0.75, 0.25, 0.25]))

    def test_worst_window_in_both_orders(self):
        low, high = [1, 1, 1, 0], [0, 0, 0, 0]
        for bits in (low + high, high + low):
            self.assertAlmostEqual(float(np.max(measure.window_errors(bits, 0.0, 0, 4))), 1.0)

    def test_window_input_checked(self):
        with self.assertRaises(measure.MeasureError):
            measure.window_errors([0, 1, 0], 0.0, 1, 4)
        with self.assertRaises(measure.MeasureError):
            measure.window_errors([0, 1, 3, 1], 0.0, 0, 2)


class ImpulseTest(unittest.TestCase):

    def setUp(self):
        # two cycles, SENP pulled in the first and SENN in the second, each
        # gap at 0.9 V for exactly 1 us of its 4 us, the other at 0.05 V
        self.time = np.arange(851) * 10e-9
        first = (self.time >= 1e-6) & (self.time < 2e-6)
        second = (self.time >= 5e-6) & (self.time < 6e-6)
        self.gap_p = np.where(first, 0.9, 0.05)
        self.gap_n = np.where(second, 0.9, 0.05)

    def test_known_impulse(self):
        ratios = measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [0.5e-6, 4.5e-6], [False, True], 1.0)
        self.assertTrue(np.allclose(ratios, [0.8075, 0.8075], atol=1e-9))
        ratios = measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [0.5e-6, 4.5e-6], [False, True], 0.9)
        self.assertTrue(np.allclose(ratios, [0.8075 / 0.81, 0.8075 / 0.81], atol=1e-9))

    def test_pull_against_the_bit_is_negative(self):
        ratios = measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [0.5e-6, 4.5e-6], [True, False], 1.0)
        self.assertTrue(np.allclose(ratios, [-0.8075, -0.8075], atol=1e-9))

    def test_cycle_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [5e-6], [True], 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [0.5e-6, 4.5e-6], [True], 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.feedback_impulse(self.time, self.gap_p, self.gap_n, [0.5e-6], [True], 0.0)


class DecisionTest(unittest.TestCase):

    def test_wrong_decisions_known(self):
        inputs = [0.030, -0.020, 0.005, -0.004, 0.001, -0.0015]
        bits = [1, 0, 0, 1, 0, 1]
        # 5 mV against 0 and -4 mV against 1 count; below 2 mV nothing counts
        self.assertEqual(measure.wrong_decisions(inputs, bits, 2e-3), 2)
        self.assertEqual(measure.wrong_decisions(inputs, [1, 0, 1, 0, 1, 0], 2e-3), 0)

    def test_wrong_decisions_threshold(self):
        self.assertEqual(measure.wrong_decisions([0.0025, -0.0019], [0, 1], 2e-3), 1)
        self.assertEqual(measure.wrong_decisions([-0.0019, 0.0025], [1, 0], 2e-3), 1)

    def test_wrong_decisions_garbled(self):
        with self.assertRaises(measure.MeasureError):
            measure.wrong_decisions([0.01, 0.02], [1], 2e-3)
        with self.assertRaises(measure.MeasureError):
            measure.wrong_decisions([0.01, 0.02], [1, 2], 2e-3)

    def test_bits_after(self):
        strobes = np.array([1.0e-6, 5.0e-6, 9.0e-6])
        bits = [1, 0, 1]
        self.assertEqual(list(measure.bits_after([0.9e-6, 4.95e-6], strobes, bits)), [1, 0])
        # an edge after the last strobe, or one far from the next, has no bit
        with self.assertRaises(measure.MeasureError):
            measure.bits_after([9.5e-6], strobes, bits)
        with self.assertRaises(measure.MeasureError):
            measure.bits_after([3e-6], strobes, bits)


class SettlingTest(unittest.TestCase):

    def step(self, tau, size):
        time = np.linspace(0, 10e-6, 100001)
        value = np.where(time < 1e-6, 0.0, size * (1 - np.exp(-(time - 1e-6) / tau)))
        return time, value

    def test_known_exponential(self):
        for tau, expected in [(100e-9, 100 * np.exp(-10)), (200e-9, 100 * np.exp(-5))]:
            time, value = self.step(tau, 0.03)
            error = measure.settling_error_pct(time, value, 1e-6, 2e-6, 9.9e-6)
            self.assertAlmostEqual(error, expected, delta=0.02 * expected)

    def test_negative_step(self):
        time, value = self.step(200e-9, -0.03)
        error = measure.settling_error_pct(time, value, 1e-6, 2e-6, 9.9e-6)
        self.assertAlmostEqual(error, 100 * np.exp(-5), delta=0.01)

    def test_drift_is_not_a_settling_error(self):
        time, value = self.step(100e-9, 0.03)
        drifting = value + np.where(time < 1e-6, 0.0, 100.0 * (time - 1e-6))
        error = measure.settling_error_to_line_pct(time, drifting, 1e-6, 2e-6, 2.2e-6, 2.7e-6)
        self.assertAlmostEqual(error, 100 * np.exp(-10), delta=0.001)

    def test_slow_settling_is_flagged(self):
        # the tail of a 200 ns step still moves, so the line takes up part of
        # the error: the figure is too low, but far above 0.1%
        slow = measure.settling_error_to_line_pct(*self.step(200e-9, 0.03), 1e-6, 2e-6, 2.2e-6, 2.7e-6)
        self.assertGreater(slow, 0.2)
        self.assertLess(slow, 100 * np.exp(-5))

    def test_line_times_out_of_order_fail(self):
        time, value = self.step(100e-9, 0.03)
        with self.assertRaises(measure.MeasureError):
            measure.settling_error_to_line_pct(time, value, 1e-6, 2.5e-6, 2.2e-6, 2.7e-6)

    def test_no_step_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.settling_error_pct(time, np.zeros(11), 0, 0.5e-6, 0.9e-6)

    def test_sample_outside_fails(self):
        time, value = self.step(100e-9, 0.03)
        with self.assertRaises(measure.MeasureError):
            measure.settling_error_pct(time, value, 1e-6, 2e-6, 20e-6)


class InputTest(unittest.TestCase):

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/loop.dat", ["a"])

    def test_garbled_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write("0 1\n1 garbage\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(handle.name, ["a"])
        os.unlink(handle.name)

    def test_wrong_column_count(self):
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write("0 1 0 2\n1 1 1 2\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(handle.name, ["a"])
        os.unlink(handle.name)

    def test_missing_figure(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write("accel_fs = 0.25\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(handle.name, ["warmup"])
        os.unlink(handle.name)

    def test_cpu_seconds(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write("Accepted timepoints = 12\n\n    TIME\n   1234\n")
        self.assertEqual(measure.read_cpu_seconds(handle.name), 1234)
        os.unlink(handle.name)

    def test_cpu_seconds_missing(self):
        for text in ["Accepted timepoints = 12\n", "    TIME\n  12:34\n"]:
            with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
                handle.write(text)
            with self.assertRaises(measure.MeasureError):
                measure.read_cpu_seconds(handle.name)
            os.unlink(handle.name)

    def test_figure_not_a_number(self):
        with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
            handle.write("warmup = many\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(handle.name, ["warmup"])
        os.unlink(handle.name)


class CtovPostTest(unittest.TestCase):

    def write(self, folder, name, tau, size, t1b, first_tau=1e-6):
        """Three sense phases; only the second one settles with tau."""
        period = t1b + 3e-6
        time = np.linspace(0, 3 * period, int(3 * period / 1e-9) + 1)
        sense = [period * n + 1e-6 for n in range(3)]
        vc = np.zeros_like(time)
        for start, phase_tau in zip(sense, (first_tau, tau, first_tau)):
            inside = (time >= start) & (time < start + t1b)
            vc[inside] = size * (1 - np.exp(-(time[inside] - start) / phase_tau))
        columns = [0.33 + vc / 2, 0.33 - vc / 2, square(time, sense, t1b)]
        np.savetxt(os.path.join(folder, name),
                   np.column_stack([x for column in columns for x in (time, column)]))

    def test_slow_step_is_not_settled(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "settle.dat", 300e-9, 0.034, 1.75e-6)
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(DECK_LOG)
            figures = ctov_post.figures(folder, VDD)
        self.assertGreater(figures["error_pct"], 0.1)
        self.assertEqual(figures["settled"], 0)

    def test_settling_and_gain(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "settle.dat", 100e-9, 0.034, 1.75e-6)
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(DECK_LOG)
            figures = ctov_post.figures(folder, VDD)
        # the tail from 1.1 us still holds e^-11 of the step, part of which
        # the fitted line takes up, so the figure reads up to a third low
        self.assertLess(figures["error_pct"], 100 * np.exp(-10) * 1.01)
        self.assertGreater(figures["error_pct"], 100 * np.exp(-10) * 0.66)
        self.assertEqual(figures["settled"], 1)
        self.assertAlmostEqual(figures["gain_mv_per_ff"], 1.7, delta=0.01)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(DECK_LOG)
            with self.assertRaises(ctov_post.measure.MeasureError):
                ctov_post.figures(folder, VDD)

    def test_dead_amplifier_fails(self):
        # 0.034 V for 20 fF is 1.7 mV/fF, 85% of VREF/CF1; a quarter of it
        # settles just as well but comes from an amplifier that does not work
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "settle.dat", 100e-9, 0.034 / 4, 1.75e-6)
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(DECK_LOG)
            with self.assertRaises(ctov_post.measure.MeasureError):
                ctov_post.figures(folder, VDD)


class WorkingGainTest(unittest.TestCase):

    def check(self, gain, log_text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as log:
                log.write(log_text)
            return measure.working_ctov_gain(gain, path)

    def test_half_of_vref_over_cf1(self):
        # VREF/CF1 is 2 mV/fF, so 1.1 passes and 0.9 fails; with CF1 doubled
        # the ideal halves and 0.9 passes
        self.assertEqual(self.check(1.1e-3, "vref_v = 1\ncf1_pf = 0.5\n"), 1.1e-3)
        with self.assertRaises(measure.MeasureError):
            self.check(0.9e-3, "vref_v = 1\ncf1_pf = 0.5\n")
        self.assertEqual(self.check(0.9e-3, "vref_v = 1\ncf1_pf = 1\n"), 0.9e-3)

    def test_negative_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.check(-1.7e-3, "vref_v = 1\ncf1_pf = 0.5\n")

    def test_missing_or_garbled_deck_values_fail(self):
        for text in ["vref_v = 1\n", "cf1_pf = 0.5\n", "vref_v = x\ncf1_pf = 0.5\n",
                     "vref_v = 1\ncf1_pf = 0\n"]:
            with self.assertRaises(measure.MeasureError):
                self.check(1.7e-3, text)


if __name__ == "__main__":
    unittest.main()
