# ======================================================================
# test_loop_post.py  loop bench figures on synthetic runs
# ======================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
import loop_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
AREA = 1.5e-15
START = 1.3125e-6
PERIOD = 4e-6
CYCLES = 40
WARMUP = 6
COUNTED = 32
FULL = 3


# pulled gap voltage of the synthetic runs: the impulse of the model
# itself, so that the model needs no hold to follow them
IMPULSE = loop.impulse_ratio(loop.Sensor(), loop.netlist_readout(VDD, AREA))
GAP = np.sqrt(IMPULSE)


def model_run(accel_fs, cmis=7.5e-15, code=30):
    """States of the model loop from the centred mass, with the input
    ramped over the first FULL cycles and its own decisions fed back."""
    sensor = loop.Sensor()
    dmod = np.arange(CYCLES) >= 8
    inputs = [8 * loop.ramp(n, accel_fs, 0, FULL) for n in range(CYCLES)]
    bits, trace, _ = loop.run(inputs, CYCLES, sensor=sensor, readout=loop.netlist_readout(VDD, AREA),
                              cmis=cmis, odac_code=code, dmod=dmod, state=loop.State())
    return {"bits": bits, "x": trace[:, 0], "vc": trace[:, 1], "vi": trace[:, 2], "vp": trace[:, 3],
            "dmod": dmod}


def write_run(folder, run, accel_fs, cmis=7.5e-15, code=30, lost_from=None, pull=GAP, full=FULL):
    """loop.dat and run.log of a run whose states step at each cycle start.

    In the feedback phase the gap of the electrode that the bit selects
    (SENN for a one) carries pull for exactly 1 us, from 40 ns after the
    end of the sense phase, as the break-before-make gap delays it."""
    cycles = len(run["bits"])
    time = np.arange(0, START + PERIOD * (cycles + 1), 20e-9)
    cycle = np.floor((time - START) / PERIOD).astype(int)
    phase = time - START - cycle * PERIOD
    inside = (cycle >= 0) & (cycle < cycles)

    def per_cycle(values, before=0.0):
        return np.where(cycle >= 0, np.asarray(values, dtype=float)[np.clip(cycle, 0, cycles - 1)], before)

    # BS takes its bit with the strobe of tick 16 and holds it for a cycle
    bit_now = per_cycle(run["bits"])
    bit_before = np.concatenate([[0.0], np.asarray(run["bits"], dtype=float)[:-1]])
    bs = np.where(phase >= 2e-6, bit_now, per_cycle(bit_before)) * VDD
    stb = np.where(inside & (phase >= 2e-6) & (phase < 2.125e-6), VDD, 0.0)
    s1b = np.where(inside & (phase >= 1e-6) & (phase < 2e-6), VDD, 0.0)
    q1 = np.where(inside & (phase >= 1.88e-6) & (phase < 2.005e-6), VDD, 0.0)
    dmod = per_cycle(run["dmod"]) * VDD
    vcmi = np.where(dmod > 0, 0.334, 0.331)
    lost = np.where(time < 0.5e-6, VDD, 0.0)
    if lost_from is not None:
        lost[time >= lost_from] = VDD
    vc, vi, vp = per_cycle(run["vc"]), per_cycle(run["vi"]), per_cycle(run["vp"])
    x = per_cycle(np.asarray(run["x"]) * 1e9, run["x"][0] * 1e9)
    feedback = inside & (phase >= 2.04e-6) & (phase < 3.04e-6)
    mass_e = np.full(time.shape, 0.1)
    senn_e = mass_e + np.where(feedback & (bit_now > 0), pull, 0.0)
    senp_e = mass_e + np.where(feedback & (bit_now == 0), pull, 0.0)
    columns = [bs, stb, dmod, s1b, vcmi, x, lost, q1,
               0.33 + vc / 2, 0.33 - vc / 2, 0.4 + vi / 2, 0.4 - vi / 2, 0.33 + vp / 2, 0.33 - vp / 2,
               senp_e, senn_e, mass_e]
    np.savetxt(os.path.join(folder, "loop.dat"), np.column_stack([v for c in columns for v in (time, c)]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(f"accel_fs = {accel_fs}\ncmis_ff = {cmis * 1e15}\ncode = {code}\ncap_carea = {AREA}\n"
                  f"warmup = {WARMUP}\ncounted = {COUNTED}\ninput_start = 0\ninput_full = {full}\nvref_v = 1\n"
                  f"Accepted timepoints = 5000\n\n"
                  f"    TIME\n     321\n")


class LoopPostTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.model = model_run(0.25)

    def figures(self, run, accel_fs=0.25, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, run, accel_fs, **kwargs)
            return loop_post.figures(folder, VDD)

    def changed(self, name, cycle, delta):
        run = {key: np.array(value, dtype=float) for key, value in self.model.items()}
        run["bits"], run["dmod"] = self.model["bits"], self.model["dmod"]
        run[name][cycle] += delta
        return run

    def test_model_run_agrees_with_itself(self):
        figures = self.figures(self.model)
        for name in ("model_mass_nm", "model_ctov_mv", "model_integrator_mv", "model_compensator_mv"):
            self.assertLess(figures[name], 1e-6, name)
        self.assertEqual(figures["wrong_decisions"], 0)
        self.assertEqual(figures["time_points"], 5000)
        self.assertEqual(figures["cpu_s"], 321)
        self.assertEqual(figures["odac_code"], 30)

    def test_known_mean(self):
        figures = self.figures(self.model)
        expected = np.mean(2 * self.model["bits"][WARMUP:WARMUP + COUNTED] - 1)
        self.assertAlmostEqual(figures["bs_mean_fs"], expected)
        self.assertAlmostEqual(figures["mean_error_fs"], abs(expected - 0.25))
        self.assertAlmostEqual(figures["vcmi_dmod_mv"], 3.0, delta=0.01)

    def test_wrong_input_sign_is_an_error(self):
        figures = self.figures(self.model, accel_fs=-0.25)
        self.assertGreater(figures["mean_error_fs"], 0.4)

    def test_wrong_decision_counted(self):
        cycle = next(n for n in range(10, CYCLES) if abs(self.model["vp"][n]) > 5e-3)
        figures = self.figures(self.changed("vp", cycle, -2 * self.model["vp"][cycle]))
        self.assertEqual(figures["wrong_decisions"], 1)
        self.assertAlmostEqual(figures["model_compensator_mv"], 2e3 * abs(self.model["vp"][cycle]), delta=1e-3)

    def test_largest_model_difference(self):
        # two errors of unequal size, in both orders
        for first, second in [(1e-3, -0.4e-3), (-0.4e-3, 1e-3)]:
            run = self.changed("vc", 5, first)
            run["vc"][12] += second
            run["vc"][2] += 5e-3
            self.assertAlmostEqual(self.figures(run)["model_ctov_mv"], 1.0, delta=1e-3)
        for first, second in [(0.5e-9, -1.5e-9), (-1.5e-9, 0.5e-9)]:
            run = self.changed("x", 7, first)
            run["x"][20] += second
            self.assertAlmostEqual(self.figures(run)["model_mass_nm"], 1.5, delta=1e-3)
        self.assertAlmostEqual(self.figures(self.changed("vi", 9, 2e-3))["model_integrator_mv"], 2.0, delta=1e-3)

    def test_mass_excursion_after_warmup(self):
        # the static deflection of the warm-up is not counted
        for first, second in [(5e-9, -8e-9), (-8e-9, 5e-9)]:
            run = self.changed("x", 10, 0.0)
            run["x"][:] = 0.0
            run["x"][:WARMUP] = 20e-9
            run["x"][10], run["x"][25] = first, second
            self.assertAlmostEqual(self.figures(run)["mass_max_nm"], 8.0, delta=1e-6)

    def test_guard_trip_is_counted_after_start(self):
        self.assertEqual(self.figures(self.model)["guard_trips"], 0)
        self.assertEqual(self.figures(self.model, lost_from=30e-6)["guard_trips"], 1)

    def test_missing_cpu_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.model, 0.25)
            with open(os.path.join(folder, "run.log")) as log:
                text = log.read().replace("TIME", "")
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(text)
            with self.assertRaises(measure.MeasureError):
                loop_post.figures(folder, VDD)

    def test_start_up_cycles_are_not_compared(self):
        self.assertLess(self.figures(self.changed("vp", 3, 0.3))["model_compensator_mv"], 1e-6)
        self.assertAlmostEqual(self.figures(self.changed("vp", 4, 0.3))["model_compensator_mv"], 300, delta=1e-3)

    def test_every_window_after_warmup(self):
        figures = self.figures(self.model)
        signs = 2 * self.model["bits"] - 1
        errors = [abs(np.mean(signs[start:start + COUNTED]) - 0.25) for start in range(WARMUP, CYCLES - COUNTED + 1)]
        self.assertEqual(figures["windows"], CYCLES - WARMUP - COUNTED + 1)
        self.assertAlmostEqual(figures["window_error_fs"], max(errors))
        self.assertGreaterEqual(figures["window_error_fs"], figures["mean_error_fs"])

    def test_windows_start_after_the_start_up(self):
        # the first zero once the input is whole ends the start-up; a zero
        # before it does not count, and no window starts before the warm-up
        run = {key: np.array(value) for key, value in self.model.items()}
        run["bits"][:WARMUP] = 1
        run["bits"][FULL - 1] = 0
        run["bits"][WARMUP] = 0
        figures = self.figures(run)
        self.assertEqual((figures["first_reversal"], figures["first_window"]), (WARMUP, WARMUP + 1))
        self.assertEqual(figures["windows"], CYCLES - WARMUP - 1 - COUNTED + 1)
        signs = 2 * run["bits"][WARMUP + 1:WARMUP + 1 + COUNTED] - 1
        self.assertAlmostEqual(figures["mean_error_fs"], abs(np.mean(signs) - 0.25))
        run["bits"][WARMUP] = 1
        run["bits"][FULL] = 0
        self.assertEqual(self.figures(run)["first_window"], WARMUP)

    def test_start_up_that_leaves_too_few_windows_fails(self):
        # the run plans three windows; a start-up that leaves one fails
        run = {key: np.array(value) for key, value in self.model.items()}
        run["bits"][:WARMUP + 1] = 1
        run["bits"][WARMUP + 1] = 0
        with self.assertRaises(measure.MeasureError):
            self.figures(run)

    def test_start_up_past_the_run_fails(self):
        run = {key: np.array(value) for key, value in self.model.items()}
        run["bits"][:CYCLES - COUNTED + 1] = 1
        with self.assertRaises(measure.MeasureError):
            self.figures(run)

    def test_feedback_impulse(self):
        figures = self.figures(self.model, pull=np.sqrt(0.99))
        self.assertAlmostEqual(figures["impulse_ratio"], 0.99, delta=1e-9)
        self.assertAlmostEqual(figures["full_scale_g"], 7.92, delta=1e-8)
        self.assertLess(figures["impulse_spread"], 1e-9)
        self.assertAlmostEqual(self.figures(self.model, pull=np.sqrt(1.02))["impulse_ratio"], 1.02, delta=1e-9)

    def test_model_ramps_the_input_as_the_deck(self):
        # a model that ramps the input faster than the run moves its mass
        # apart
        self.assertGreater(self.figures(self.model, full=2)["model_mass_nm"], 0.1)

    def test_model_delivers_the_measured_impulse(self):
        # a loop that pulls 1% harder moves the model's mass away from its own
        self.assertLess(self.figures(self.model)["model_mass_nm"], 1e-6)
        self.assertGreater(self.figures(self.model, pull=np.sqrt(1.01 * IMPULSE))["model_mass_nm"], 0.01)

    def test_short_run_fails(self):
        run = {key: value[:20] for key, value in self.model.items()}
        with self.assertRaises(measure.MeasureError):
            self.figures(run)


if __name__ == "__main__":
    unittest.main()
