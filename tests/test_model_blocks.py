# ======================================================================
# test_model_blocks.py  block figures of the model bench
# ======================================================================

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import command  # noqa: E402
import impulse_post  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import test_noise_estimate  # noqa: E402
import test_odac_post  # noqa: E402

CH1 = 8e-12
CF1 = 0.5e-12
CG = 187e-15
CORNER = 2.6e6       # Hz, closed-loop corner
GAIN = 2424.0


def good_operating_point():
    figures = {}
    for amplifier in blocks.AMPLIFIERS:
        figures[f"op_{amplifier}_tail_vsd_v"] = 0.45
        figures[f"op_{amplifier}_cm_mv"] = 1.0
        figures[f"op_{amplifier}_dm_mv"] = 0.0
    return figures


def sweep(corner=CORNER, c_gate=CG, start=1e4, stop=1e9):
    """A first-order closed loop of charge gain 1/CF1 and a gate division
    that the chokes spoil at low frequency, as the deck sees them."""
    frequency = np.logspace(math.log10(start), math.log10(stop), int(40 * math.log10(stop / start)) + 1)
    charge_gain = 0.99 / CF1 / np.sqrt(1 + (frequency / corner) ** 2)
    division = 1 + c_gate / CH1 + (1e4 / frequency) ** 2 * (-0.05 + 0.03j)
    return frequency, charge_gain, division


def write_sweep(path, frequency, charge_gain, division, columns=6):
    rows = np.column_stack([frequency, charge_gain, 0 * frequency, frequency, division.real, division.imag])
    np.savetxt(path, rows[:, :columns])


def write_ota_case(folder, operating=None, gain=GAIN, corner=CORNER, c_gate=CG, closed=1.0):
    figures = operating or good_operating_point()
    figures.update({"gain_1hz_re": gain, "gain_1hz_im": -gain * 6e-5,
                    "gain_10hz_re": gain, "gain_10hz_im": -gain * 6e-4, "ch1_f": CH1, "cf1_f": CF1})
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("".join(f"{name} = {value}\n" for name, value in figures.items()))
    frequency, charge_gain, division = sweep(corner, c_gate)
    write_sweep(os.path.join(folder, "ota_sense_ac.dat"), frequency, charge_gain * closed / 0.99, division)


def write_mim_case(folder, area=1.5e-15, edge=40e-18, large=25.82, unit=1.45, lines=None):
    values = {"c_large_f": area * large ** 2 + edge * 4 * large, "c_unit_f": area * unit ** 2 + edge * 4 * unit,
              "side_large_um": large, "side_unit_um": unit}
    text = lines if lines is not None else "".join(f"{name} = {value:.9g}\n" for name, value in values.items())
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def write_impulse_case(folder, bits, holds, vref=1.0, level=0.19, flip_bs=False, columns=10, log=True):
    """Cycles of the whole readout from reset with sharp edges, each a
    repeated time point: the mass at VREF in 1A, both electrodes at the
    1B level until tick 16, the electrode of each bit at VREF for 1 us and
    its hold, the other at the 1B level for the hold. The sense line falls
    2 ns ahead of tick 16 and the bit line changes 5 ns after the strobe."""
    tick, vdd = 125e-9, 1.2
    spans = {name: [] for name in impulse_post.NAMES}
    for n, (bit, hold) in enumerate(zip(bits, holds)):
        def at(k):
            return impulse_post.FIRST_CYCLE + (32 * n + k) * tick
        pulled, other = ("senn_e", "senp_e") if bit else ("senp_e", "senn_e")
        spans["mass_e"].append((at(0), at(8), vref))
        for electrode in ("senp_e", "senn_e"):
            spans[electrode] += [(at(0), at(8), vref / 3), (at(8), at(16), level)]
        spans["s1b"].append((at(8), at(16) - 2e-9, vdd))
        spans[pulled].append((at(16), at(24) + hold, vref))
        spans[other].append((at(16), at(16) + hold, level))
        spans["bs"].append((at(15) + 5e-9, at(47) + 5e-9, vdd * (bit != flip_bs)))
    stop = impulse_post.FIRST_CYCLE + 32 * len(bits) * tick
    edges = sorted({t for runs in spans.values() for run in runs for t in run[:2] if 0 < t < stop})

    def value(name, t, after):
        return sum(v for start, end, v in spans[name] if (start <= t < end if after else start < t <= end))

    points = [(0.0, True)] + [(t, after) for t in edges for after in (False, True)] + [(stop, False)]
    rows = np.array([[t, value(name, t, after)] for t, after in points for name in impulse_post.NAMES])
    rows = rows.reshape(len(points), 2 * len(impulse_post.NAMES))
    np.savetxt(os.path.join(folder, "impulse.dat"), rows[:, :columns], fmt="%.15g")
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"vref_v = {vref}\n")


class ImpulseFiguresTest(unittest.TestCase):

    BITS = [0, 1, 1, 0, 1, 0]

    def figures(self, bits=BITS, holds=(10e-9,) * 6, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_impulse_case(folder, bits, holds, **kwargs)
            return impulse_post.figures(folder, 1.2)

    def expected(self, hold, level=0.19, vref=1.0):
        return 1 + hold / 1e-6 * (1 - (level / vref) ** 2)

    def test_known_impulse(self):
        # cycles 2 to 4 are whole and counted; both signs of pull read alike
        for bits in (self.BITS, [1 - bit for bit in self.BITS]):
            figures = self.figures(bits)
            self.assertAlmostEqual(figures["impulse_ratio"], self.expected(10e-9), delta=1e-9)
            self.assertAlmostEqual(figures["impulse_spread"], 0.0, delta=1e-9)
            self.assertEqual(figures["impulse_cycles"], 3)
        figures = self.figures(vref=0.8, level=0.15)
        self.assertAlmostEqual(figures["impulse_ratio"], self.expected(10e-9, 0.15, 0.8), delta=1e-9)

    def test_twice_the_hold(self):
        low, high = self.figures(holds=(10e-9,) * 6), self.figures(holds=(20e-9,) * 6)
        self.assertAlmostEqual((high["impulse_ratio"] - 1) / (low["impulse_ratio"] - 1), 2.0, delta=1e-6)
        early = self.figures(holds=(0.0,) * 6)
        self.assertAlmostEqual(early["impulse_ratio"], 1.0, delta=1e-9)

    def test_spread(self):
        # cycles 0, 1 and 5 are not counted; the odd cycle first or last
        for holds in ([30e-9, 30e-9, 11e-9, 10e-9, 10e-9, 30e-9], [30e-9, 30e-9, 10e-9, 10e-9, 11e-9, 30e-9]):
            figures = self.figures(holds=holds)
            self.assertAlmostEqual(figures["impulse_spread"], self.expected(11e-9) - self.expected(10e-9), delta=1e-9)
            self.assertAlmostEqual(figures["impulse_ratio"], self.expected(31e-9 / 3), delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            self.figures(holds=[10e-9, 10e-9, 10e-9, 13e-9, 10e-9, 10e-9])

    def test_pull_against_bit_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(flip_bs=True)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(self.BITS[:5], (10e-9,) * 5)

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(columns=9)
        with self.assertRaises(measure.MeasureError):
            self.figures(log=False)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                impulse_post.figures(folder, 1.2)


class LogTest(unittest.TestCase):

    def test_clean_log(self):
        self.assertEqual(blocks.log_failure("Note: Simulation executed\ncpu = 3\n"), "")

    def test_failures_found(self):
        for line in ("doAnalyses: TRAN:  Timestep too small; time = 9e-06",
                     "tran simulation(s) aborted",
                     "Error: no such vector v(x)",
                     "Undefined parameter [cu_side]"):
            self.assertEqual(blocks.log_failure(f"Note: start\n{line}\nrest\n"), line.strip())


class OperatingPointTest(unittest.TestCase):

    def test_good(self):
        self.assertEqual(blocks.operating_point_failures(good_operating_point()), [])

    def test_pair_off(self):
        figures = good_operating_point()
        figures["op_ctov_tail_vsd_v"] = 0.01
        self.assertEqual(len(blocks.operating_point_failures(figures)), 1)

    def test_common_mode_both_signs(self):
        for value in (-25.0, 25.0):
            figures = good_operating_point()
            figures["op_integrator_cm_mv"] = value
            self.assertEqual(len(blocks.operating_point_failures(figures)), 1)

    def test_missing_figure(self):
        figures = good_operating_point()
        del figures["op_compensator_dm_mv"]
        self.assertEqual(len(blocks.operating_point_failures(figures)), 1)


class GainTest(unittest.TestCase):

    def test_known_gain(self):
        self.assertAlmostEqual(blocks.open_loop_gain_db(1000 - 0.1j, 1000 - 1j), 60.0, places=4)
        self.assertAlmostEqual(blocks.open_loop_gain_db(2000 - 0.1j, 2000 - 1j), 66.0206, places=3)

    def test_inverted_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            blocks.open_loop_gain_db(-1000 + 0j, -1000 + 0j)

    def test_gain_not_flat_fails(self):
        # a pole near 10 Hz: the 1 Hz figure is no DC gain
        with self.assertRaises(measure.MeasureError):
            blocks.open_loop_gain_db(1000 + 0j, 1000 / math.sqrt(2) + 0j)

    def test_no_number_fails(self):
        with self.assertRaises(measure.MeasureError):
            blocks.open_loop_gain_db(complex(math.nan, 0), 1000 + 0j)


class SettlingTest(unittest.TestCase):

    def test_known_tau(self):
        frequency, charge_gain, _ = sweep()
        tau = blocks.settling_tau(frequency, charge_gain)
        self.assertAlmostEqual(tau, 1 / (2 * math.pi * CORNER), delta=0.005 * tau)

    def test_half_corner_doubles_tau(self):
        frequency, fast, _ = sweep(CORNER)
        _, slow, _ = sweep(CORNER / 2)
        ratio = blocks.settling_tau(frequency, slow) / blocks.settling_tau(frequency, fast)
        self.assertAlmostEqual(ratio, 2.0, delta=0.02)

    def test_no_fall_fails(self):
        frequency, charge_gain, _ = sweep(corner=1e10)
        with self.assertRaises(measure.MeasureError):
            blocks.settling_tau(frequency, charge_gain)

    def test_sloped_start_fails(self):
        # a closed loop that is already falling at the start of the sweep
        frequency, charge_gain, _ = sweep(corner=2e4)
        with self.assertRaises(measure.MeasureError):
            blocks.settling_tau(frequency, charge_gain)

    def test_short_sweep_fails(self):
        frequency, charge_gain, _ = sweep()
        with self.assertRaises(measure.MeasureError):
            blocks.settling_tau(frequency[:5], charge_gain[:5])


class GateTest(unittest.TestCase):

    def test_known_capacitance(self):
        frequency, _, division = sweep()
        self.assertAlmostEqual(blocks.gate_capacitance(frequency, division, CH1) * 1e15, CG * 1e15, delta=0.2)

    def test_double_capacitance(self):
        frequency, _, division = sweep(c_gate=2 * CG)
        self.assertAlmostEqual(blocks.gate_capacitance(frequency, division, CH1) * 1e15, 2 * CG * 1e15, delta=0.4)

    def test_gate_beyond_hold_fails(self):
        # a gate that moves more than its summing node is no capacitive division
        frequency, _, division = sweep(c_gate=-CG)
        with self.assertRaises(measure.MeasureError):
            blocks.gate_capacitance(frequency, division, CH1)

    def test_out_of_sweep_fails(self):
        frequency, _, division = sweep(start=2e6)
        with self.assertRaises(measure.MeasureError):
            blocks.gate_capacitance(frequency, division, CH1)

    def test_lossy_division_fails(self):
        frequency, _, division = sweep()
        with self.assertRaises(measure.MeasureError):
            blocks.gate_capacitance(frequency, division + 0.05j, CH1)


class OtaFiguresTest(unittest.TestCase):

    def test_known_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_ota_case(folder)
            figures = blocks.ota_figures(folder)
        self.assertAlmostEqual(figures["ota_gain_db"], 20 * math.log10(GAIN), delta=1e-3)
        self.assertAlmostEqual(figures["ota_cin_ff"], CG * 1e15, delta=0.2)
        self.assertAlmostEqual(figures["ctov_tau_ns"], 1e9 / (2 * math.pi * CORNER), delta=0.3)

    def test_bad_operating_point_fails(self):
        operating = good_operating_point()
        operating["op_ctov_cm_mv"] = 300.0
        with tempfile.TemporaryDirectory() as folder:
            write_ota_case(folder, operating=operating)
            with self.assertRaises(measure.MeasureError):
                blocks.ota_figures(folder)

    def test_open_loop_fails(self):
        # a charge gain of a quarter of 1/CF1: the loop is not closed
        with tempfile.TemporaryDirectory() as folder:
            write_ota_case(folder, closed=0.25)
            with self.assertRaises(measure.MeasureError):
                blocks.ota_figures(folder)

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_ota_case(folder)
            path = os.path.join(folder, "ota_sense_ac.dat")
            write_sweep(path, *sweep(), columns=5)
            with self.assertRaises(measure.MeasureError):
                blocks.ota_figures(folder)
            os.remove(path)
            with self.assertRaises(measure.MeasureError):
                blocks.ota_figures(folder)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                blocks.ota_figures(folder)


class MimTest(unittest.TestCase):

    def figures(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            write_mim_case(folder, **kwargs)
            return blocks.mim_figures(folder)

    def test_typical(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["mim_density"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["mim_edge_af_um"], 40.0, delta=1e-3)
        self.assertAlmostEqual(figures["mim_large_ratio"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["mim_unit_ratio"], 1.0, delta=1e-6)

    def test_area_apart_from_edge(self):
        # the area term scales and the edge does not, so the small unit moves less
        for scale in (0.9, 1.1):
            figures = self.figures(area=scale * 1.5e-15)
            self.assertAlmostEqual(figures["mim_density"], scale, delta=1e-6)
            self.assertAlmostEqual(figures["mim_edge_af_um"], 40.0, delta=1e-3)
            self.assertLess(abs(figures["mim_unit_ratio"] - 1), abs(figures["mim_large_ratio"] - 1))

    def test_units_swapped_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(large=1.45, unit=25.82)

    def test_negative_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(edge=-40e-18)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(lines="c_large_f = 1e-12\nside_large_um = 25.82\nside_unit_um = 1.45\n")
        with self.assertRaises(measure.MeasureError):
            self.figures(lines="c_large_f = 1e-12\nc_unit_f = nothing\nside_large_um = 25.82\nside_unit_um = 1.45\n")


class ModelScriptTest(unittest.TestCase):

    def complete(self, place, vdd):
        return {name: 1.0 for name in model.REQUIRED}

    def test_complete_parameters(self):
        saved = model.run
        model.run = lambda name, folder: (1.5, folder)
        try:
            parameters, failures = model.block_parameters("/nonexistent", 1.2, [("all", self.complete)])
        finally:
            model.run = saved
        self.assertEqual(failures, [])
        self.assertEqual(parameters["cpu_all_s"], 1.5)

    def test_missing_figure_fails(self):
        def partial(place, vdd):
            figures = self.complete(place, vdd)
            del figures["ota_cin_ff"]
            figures["ctov_tau_ns"] = math.nan
            return figures

        saved = model.run
        model.run = lambda name, folder: (1.5, folder)
        try:
            _, failures = model.block_parameters("/nonexistent", 1.2, [("all", partial)])
        finally:
            model.run = saved
        self.assertEqual(len(failures), 2)

    def test_failed_deck_fails(self):
        def stopped(name, folder):
            raise measure.MeasureError("Timestep too small")

        saved = model.run
        model.run = stopped
        try:
            _, failures = model.block_parameters("/nonexistent", 1.2, [("all", self.complete)])
        finally:
            model.run = saved
        self.assertIn("all: Timestep too small", failures)


    def test_impulse_deck_reaches_parameters(self):
        saved = model.run
        with tempfile.TemporaryDirectory() as folder:
            write_impulse_case(folder, ImpulseFiguresTest.BITS, (10e-9,) * 6)
            model.run = lambda name, root: (2.5, folder)
            try:
                parameters, failures = model.block_parameters(folder, 1.2, [deck for deck in model.DECKS
                                                                            if deck[0] == "impulse"])
            finally:
                model.run = saved
        self.assertIn("impulse_ratio", model.REQUIRED)
        self.assertAlmostEqual(parameters["impulse_ratio"], 1 + 0.01 * (1 - 0.19 ** 2), delta=1e-9)
        self.assertEqual(parameters["cpu_impulse_s"], 2.5)
        self.assertNotIn("no figure impulse_ratio", failures)


class ModelNamesTest(unittest.TestCase):
    """The offset DAC and noise figures under the names of the model."""

    def test_odac_names(self):
        with tempfile.TemporaryDirectory() as folder:
            test_odac_post.write_case(folder, lsb_n=0.24, lsb_p=0.26)
            figures = model.odac(folder, test_odac_post.VDD)
        self.assertAlmostEqual(figures["lsb_n_ff"], 0.24, delta=1e-6)
        self.assertAlmostEqual(figures["lsb_p_ff"], 0.26, delta=1e-6)
        self.assertAlmostEqual(figures["ctov_gain_mv_per_ff"], test_odac_post.GAIN * 1e3, delta=1e-6)
        self.assertAlmostEqual(figures["offset_ff"], test_odac_post.OFFSET, delta=1e-6)
        self.assertAlmostEqual(figures["dmod_shift_af"], 10.0, delta=1e-3)

    def test_noise_names(self):
        case = test_noise_estimate.BenchTest("test_missing_run_fails")
        case.setUp()
        try:
            case.fill(1.0, 0.0)
            figures = model.noise(case.folder.name, 1.2)
        finally:
            case.tearDown()
        for term in model.NOISE_TERMS:
            self.assertIn(f"noise_{term}_arthz", figures)
        self.assertAlmostEqual(figures["noise_cin_arthz"] / figures["noise_held_arthz"], 1.0, delta=0.01)
        self.assertLess(figures["noise_sense_arthz"], 1e-6)


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class RunDeckTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = self.folder.name
        self.saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        for name, text in (("SIGNOFF_HEADER", ".param vdd=1.2\n"), ("SIGNOFF_NETLIST", "* no cells\n")):
            path = os.path.join(root, name.lower())
            with open(path, "w") as handle:
                handle.write(text)
            os.environ[name] = path
        with open(os.path.join(root, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\necho init_mark = 7\n")
        self.place = os.path.join(root, "deck")
        os.mkdir(self.place)

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        self.folder.cleanup()

    def test_figures_and_start_up_file(self):
        body = "v1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nlet i1 = -i(v1)*1e3\necho \"current_ma = $&i1\"\n.endc\n"
        figures = command.run_deck("run", body, self.place, init=self.folder.name)
        self.assertAlmostEqual(figures["current_ma"], 1.2, delta=1e-6)
        self.assertEqual(figures["init_mark"], 7)

    def test_failed_deck_exits(self):
        with self.assertRaises(SystemExit):
            command.run_deck("run", "r1 a 0 1k\n.control\nop\nfoo_no_command\nlet x = v(nothere)\n.endc\n",
                             self.place, init=self.folder.name)


if __name__ == "__main__":
    unittest.main()
