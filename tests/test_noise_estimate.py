# ======================================================================
# test_noise_estimate.py  noise arithmetic on a kT/C case
# ======================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import noise_estimate  # noqa: E402

K_T = 1.380649e-23 * 300.0


class KtcTest(unittest.TestCase):
    """A 1 pF capacitor sampled at 250 kHz and read through a gain of 2 mV/fF."""

    def test_single_capacitor(self):
        variance = K_T / 1e-12
        expected = math.sqrt(variance / 125e3) / 2e12
        total, parts = noise_estimate.input_referred({"ktc": (variance, 1.0)}, 2e12, 250e3)
        self.assertAlmostEqual(total / expected, 1.0, places=9)
        # 64 uV rms over 0 to 125 kHz is 0.18 uV/rtHz, or 0.091 aF/rtHz at 2 mV/fF
        self.assertAlmostEqual(total * 1e18, 0.0910, delta=0.0005)

    def test_gain_of_term_is_applied(self):
        variance = K_T / 1e-12
        one, _ = noise_estimate.input_referred({"ktc": (variance, 1.0)}, 2e12, 250e3)
        four, _ = noise_estimate.input_referred({"ktc": (variance, 4.0)}, 2e12, 250e3)
        self.assertAlmostEqual(four / one, 4.0)

    def test_terms_add_in_power(self):
        variance = K_T / 1e-12
        total, parts = noise_estimate.input_referred(
            {"a": (variance, 1.0), "b": (variance, 1.0)}, 2e12, 250e3)
        self.assertAlmostEqual(total / parts["a"], math.sqrt(2))

    def test_bad_inputs_fail(self):
        with self.assertRaises(ValueError):
            noise_estimate.input_referred({"a": (-1.0, 1.0)}, 2e12, 250e3)
        with self.assertRaises(ValueError):
            noise_estimate.input_referred({"a": (1e-9, 1.0)}, 0.0, 250e3)


if __name__ == "__main__":
    unittest.main()
