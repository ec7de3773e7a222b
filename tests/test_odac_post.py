# ======================================================================
# test_odac_post.py  offset DAC figures on synthetic runs
# ======================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import measure  # noqa: E402
import odac_post  # noqa: E402

VDD = 1.2
GAIN = 1.7e-3        # V/fF
OFFSET = 0.2         # fF
STEP = 8.0           # fF
CODE = 32


def write_run(folder, name, levels):
    """C-to-V output that holds one level through each cycle's sense phase."""
    time = np.arange(0, 1e-6 + 4e-6 * len(levels), 10e-9)
    cycle = np.floor((time - 1e-6) / 4e-6).astype(int)
    phase = time - 1e-6 - 4e-6 * cycle
    sense = (cycle >= 0) & (phase >= 1e-6) & (phase < 2e-6)
    vc = np.where(sense, np.asarray(levels)[np.clip(cycle, 0, len(levels) - 1)], 0.0)
    columns = [0.33 + vc / 2, 0.33 - vc / 2, np.where(sense, VDD, 0.0)]
    np.savetxt(os.path.join(folder, name), np.column_stack([v for c in columns for v in (time, c)]))


def write_case(folder, lsb_n=0.25, lsb_p=0.25, shift_af=10.0, step=STEP, log=True):
    zero = GAIN * OFFSET
    codes = [9.0, zero, zero, zero, zero, zero - GAIN * CODE * lsb_n, zero + GAIN * CODE * lsb_p,
             zero + GAIN * step]
    write_run(folder, "odac_codes.dat", codes)
    write_run(folder, "odac_dmod.dat", [9.0, zero + GAIN * shift_af * 1e-3])
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"cstep_ff = {STEP}\ncode = {CODE}\nvref_v = 1\ncf1_pf = 0.5\n\n    TIME\n      42\n")


class OdacPostTest(unittest.TestCase):

    def figures(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, **kwargs)
            return odac_post.figures(folder, VDD)

    def test_known_figures(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["gain_mv_per_ff"], 1.7, delta=1e-6)
        self.assertAlmostEqual(figures["lsb_ff"], 0.25, delta=1e-6)
        self.assertAlmostEqual(figures["offset_ff"], OFFSET, delta=1e-6)
        self.assertAlmostEqual(figures["dmod_shift_af"], 10.0, delta=1e-3)
        self.assertEqual(figures["cpu_s"], 42)

    def test_arrays_apart(self):
        # unequal arrays in both orders
        for lsb_n, lsb_p in [(0.24, 0.26), (0.26, 0.24)]:
            figures = self.figures(lsb_n=lsb_n, lsb_p=lsb_p)
            self.assertAlmostEqual(figures["lsb_n_ff"], lsb_n, delta=1e-6)
            self.assertAlmostEqual(figures["lsb_p_ff"], lsb_p, delta=1e-6)
            self.assertAlmostEqual(figures["lsb_ff"], 0.25, delta=1e-6)

    def test_negative_shift(self):
        self.assertAlmostEqual(self.figures(shift_af=-4.0)["dmod_shift_af"], -4.0, delta=1e-3)

    def test_gain_cancels(self):
        # a mismatch step read as 3/4 of its size scales every figure by 4/3
        figures = self.figures(step=STEP * 0.75)
        self.assertAlmostEqual(figures["lsb_ff"], 0.25 / 0.75, delta=1e-6)
        self.assertAlmostEqual(figures["offset_ff"], OFFSET / 0.75, delta=1e-6)

    def test_dead_amplifier_fails(self):
        # a step read as a quarter of its size is 0.43 mV/fF, below half of
        # VREF/CF1, so no figure is taken from that run
        with self.assertRaises(measure.MeasureError):
            self.figures(step=STEP / 4)

    def test_reversed_array_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(lsb_n=-0.25)

    def test_lost_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(step=-STEP)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder)
            write_run(folder, "odac_codes.dat", [0.0] * 5)
            with self.assertRaises(measure.MeasureError):
                odac_post.figures(folder, VDD)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, log=False)
            with self.assertRaises(measure.MeasureError):
                odac_post.figures(folder, VDD)


if __name__ == "__main__":
    unittest.main()
