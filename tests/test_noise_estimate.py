# ======================================================================
# test_noise_estimate.py  noise arithmetic against known answers
# ======================================================================

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import noise_estimate as ne  # noqa: E402
import noise_post  # noqa: E402

K_T = 1.380649e-23 * 300.0
FS = 250e3
DELAY = 1e-6


def write_raw(path, frequency, sources, count=None, cut=0):
    """A real binary raw file of a noise run: each device total followed by its
    sources, then onoise_spectrum. sources: {device: {kind: density in V/rtHz}}."""
    names, rows = ["frequency", "inoise_spectrum"], [frequency, np.zeros_like(frequency)]
    total = np.zeros_like(frequency)
    for device, kinds in sources.items():
        power = sum(np.asarray(value) ** 2 for value in kinds.values())
        names.append(f"onoise_{device}")
        rows.append(np.sqrt(power))
        for kind, value in kinds.items():
            names.append(f"onoise_{device}_{kind}")
            rows.append(np.asarray(value, dtype=float))
        total = total + power
    names.append("onoise_spectrum")
    rows.append(np.sqrt(total))
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {count or len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    data = np.array(rows).T.astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data[:len(data) - cut])


def grid(start=1e3, stop=1e10, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def rc_density(frequency, resistance, capacitance):
    """Noise density (V/rtHz) of a resistor across a capacitor."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * K_T * resistance / (1 + (frequency / corner) ** 2))


class RawTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.raw")
        self.frequency = grid(1e3, 1e6, 10)

    def tearDown(self):
        self.folder.cleanup()

    def test_sources_without_totals(self):
        flat = np.full(self.frequency.size, 2e-9)
        write_raw(self.path, self.frequency, {"n.xa.xm1.nsg13_lv_nmos": {"idid": flat, "flicker": flat / 2},
                                              "rtop": {"thermal": flat / 4}})
        spectra = ne.read_spectra(self.path)
        self.assertEqual(spectra.devices, ["n.xa.xm1.nsg13_lv_nmos"] * 2 + ["rtop"])
        self.assertEqual(spectra.kinds, ["idid", "flicker", "thermal"])
        self.assertEqual(list(spectra.flicker()), [False, True, False])
        self.assertAlmostEqual(spectra.power[0, 0] / 4e-18, 1.0)
        self.assertEqual(ne.device_path(spectra.devices[0]), ["xa", "xm1"])
        self.assertEqual(ne.device_path("rtop"), ["rtop"])

    def test_missing_file_fails(self):
        with self.assertRaises(ne.NoiseError):
            ne.read_spectra(os.path.join(self.folder.name, "none.raw"))

    def test_truncated_data_fails(self):
        write_raw(self.path, self.frequency, {"rtop": {"thermal": np.ones(self.frequency.size)}}, cut=8)
        with self.assertRaises(ne.NoiseError):
            ne.read_spectra(self.path)

    def test_wrong_count_fails(self):
        write_raw(self.path, self.frequency, {"rtop": {"thermal": np.ones(self.frequency.size)}}, count=9)
        with self.assertRaises(ne.NoiseError):
            ne.read_spectra(self.path)

    def test_text_in_place_of_a_raw_file_fails(self):
        with open(self.path, "w") as handle:
            handle.write("Error: no such vector\n")
        with self.assertRaises(ne.NoiseError):
            ne.read_spectra(self.path)


class IntegrationTest(unittest.TestCase):

    def test_ktc_of_one_capacitor(self):
        frequency = grid(1e3, 1e12, 20)
        variance = ne.band_variance(frequency, rc_density(frequency, 1e3, 1e-12) ** 2)[0]
        self.assertAlmostEqual(variance / (K_T / 1e-12), 1.0, delta=0.01)

    def test_cds_weight_of_a_random_walk(self):
        # a white current into a floating capacitor builds up for one delay only
        frequency = grid(1e2, 1e10, 40)
        current, capacitance = 1e-26, 1e-12
        power = current / (2 * math.pi * frequency * capacitance) ** 2
        variance = ne.band_variance(frequency, power, ne.cds_weight(frequency, DELAY))[0]
        self.assertAlmostEqual(variance / (current * DELAY / (2 * capacitance ** 2)), 1.0, delta=0.01)

    def test_cds_weight_of_white_noise_is_two_on_average(self):
        frequency = grid(1e3, 1e9, 40)
        power = np.full(frequency.size, 1e-16)
        weighted = ne.band_variance(frequency, power, ne.cds_weight(frequency, DELAY))[0]
        self.assertAlmostEqual(weighted / (2e-16 * 1e9), 1.0, delta=0.01)

    def test_sense_weight_keeps_fast_and_drops_slow_noise(self):
        frequency = grid(1e3, 1e9, 20)
        fast = np.where(frequency > 1e7, 1e-16, 0.0)
        slow = np.where(frequency < 1e4, 1e-16, 0.0)
        weight = ne.sense_weight(frequency, DELAY)
        self.assertAlmostEqual(ne.band_variance(frequency, fast, weight)[0] / ne.band_variance(frequency, fast)[0], 1.0)
        self.assertLess(ne.band_variance(frequency, slow, weight)[0], 0.01 * ne.band_variance(frequency, slow)[0])

    def test_weight_of_wrong_length_fails(self):
        frequency = grid(1e3, 1e6, 10)
        with self.assertRaises(ne.NoiseError):
            ne.band_variance(frequency, np.ones(frequency.size), np.ones(frequency.size))


class JointTest(unittest.TestCase):
    """a and b from one source with transfers ha and hb, read as |ha|^2, |hb|^2, |ha + hb|^2."""

    def joint(self, ha, hb, gain):
        return ne.joint_power([abs(ha) ** 2], [abs(hb) ** 2], [abs(ha + hb) ** 2], gain)[0]

    def test_same_sign(self):
        self.assertAlmostEqual(self.joint(1.0, 2.0, 3.0), 25.0)

    def test_opposite_sign(self):
        self.assertAlmostEqual(self.joint(1.0, -2.0, 3.0), 1.0)

    def test_quadrature(self):
        self.assertAlmostEqual(self.joint(1.0, 2.0j, 3.0), 13.0)

    def test_runs_that_do_not_belong_together_fail(self):
        with self.assertRaises(ne.NoiseError):
            ne.joint_power([1.0], [1.0], [10.0], -3.0)
        with self.assertRaises(ne.NoiseError):
            ne.joint_power([1.0, 2.0], [1.0], [1.0], 2.0)

    def test_residue_beside_a_large_source(self):
        # a bias device near 1e-39 whose three runs disagree, as at the slow
        # corner, beside a source with transfers 1 and 2
        gate = np.array([[1e-18], [6.0155e-40]])
        plate = np.array([[4e-18], [1.84705e-39]])
        both = np.array([[9e-18], [1.55598e-40]])
        result = ne.joint_power(gate, plate, both, 1.2912)
        self.assertAlmostEqual(result[0, 0] / 1e-18, 3.2912 ** 2)
        self.assertEqual(result[1, 0], 0.0)

    def test_large_disagreement_beside_a_source_fails(self):
        gate = np.array([[1e-18], [1e-18]])
        plate = np.array([[4e-18], [1e-18]])
        both = np.array([[9e-18], [10e-18]])
        with self.assertRaises(ne.NoiseError):
            ne.joint_power(gate, plate, both, -3.0)


def solve_held(c_sum, c_fb, c_hold, c_gate, gate=0.0, summing=0.0, plate=0.0):
    """Output of an ideal C-to-V in the sense phase after errors held at the end
    of the hold phase on the CDS gate, the summing node and the CF1 plate, by
    charge conservation on the gate and summing nodes."""
    charge_gate = (c_hold + c_gate) * gate - c_hold * summing
    charge_sum = c_hold * (summing - gate) + c_fb * (summing - plate) + c_sum * summing
    # unknowns: summing node and output; the amplifier pulls the gate back to 0
    matrix = np.array([[-c_hold, 0.0],
                       [c_sum + c_fb + c_hold, -c_fb]])
    return np.linalg.solve(matrix, [charge_gate, charge_sum])[1]


def solve_integrator(c_in, c_sum, c_hold, c_gate, gate=0.0, summing=0.0, plate=0.0):
    """Charge that the integrator adds to its state over c_in, so in C-to-V output
    volts, after errors held on its CDS gate, summing node and input plate."""
    charge_gate = (c_hold + c_gate) * gate - c_hold * summing
    charge_sum = c_in * (summing - plate) + c_hold * (summing - gate) + c_sum * summing
    node = -charge_gate / c_hold
    return (charge_sum - (c_in + c_hold + c_sum) * node) / c_in


def divide(c_sum, c_fb, c_hold, c_gate):
    """Node voltages per gate voltage of the sense-phase network when only the
    output moves: summing node and output."""
    summing = 1 + c_gate / c_hold
    output = ((c_sum + c_fb + c_hold) * summing - c_hold) / c_fb
    return summing, output


class GainTest(unittest.TestCase):

    def test_capacitive_divider_without_gate(self):
        self.assertAlmostEqual(ne.held_gain(6.5e-12, 5e-12, 0.0, 0.5e-12), 13.0)

    def test_held_gain_against_charge_balance(self):
        for c_gate in (0.0, 0.2e-12):
            expected = -solve_held(6e-12, 0.5e-12, 5e-12, c_gate, gate=1.0)
            self.assertAlmostEqual(ne.held_gain(6.5e-12, 5e-12, c_gate, 0.5e-12) / expected, 1.0)
        self.assertAlmostEqual(ne.held_gain(6.5e-12, 5e-12, 0.2e-12, 0.5e-12), 13.92)

    def test_summing_node_reset_cancels_and_plate_has_gain_one(self):
        self.assertAlmostEqual(solve_held(6e-12, 0.5e-12, 5e-12, 0.2e-12, summing=1.0), 0.0)
        self.assertAlmostEqual(solve_held(6e-12, 0.5e-12, 5e-12, 0.2e-12, plate=1.0), 1.0)

    def test_integrator_gain_against_charge_balance(self):
        expected = solve_integrator(0.25e-12, 0.01e-12, 1e-12, 0.05e-12, gate=1.0)
        self.assertAlmostEqual(ne.held_gain(0.26e-12, 1e-12, 0.05e-12, 0.25e-12) / expected, 1.0)
        self.assertAlmostEqual(expected, (0.26 * 1.05 + 0.05) / 0.25)
        self.assertAlmostEqual(solve_integrator(0.25e-12, 0.01e-12, 1e-12, 0.05e-12, summing=1.0), 0.0)
        self.assertAlmostEqual(solve_integrator(0.25e-12, 0.01e-12, 1e-12, 0.05e-12, plate=1.0), -1.0)

    def test_capacitances_from_division(self):
        summing, output = divide(6e-12, 0.5e-12, 5e-12, 0.2e-12)
        self.assertAlmostEqual(ne.gate_capacitance(5e-12, summing) / 0.2e-12, 1.0)
        ground = ne.ground_capacitance(summing, [(0.5e-12, output), (5e-12, 1.0)])
        self.assertAlmostEqual(ground / 6e-12, 1.0)
        gain = ne.held_gain(ground + 0.5e-12, 5e-12, ne.gate_capacitance(5e-12, summing), 0.5e-12)
        self.assertAlmostEqual(gain / output, 1.0)

    def test_division_that_is_not_capacitive_fails(self):
        with self.assertRaises(ne.NoiseError):
            ne.gate_capacitance(5e-12, 0.9)
        with self.assertRaises(ne.NoiseError):
            ne.ground_capacitance(-1.0, [(5e-12, 1.0)])
        with self.assertRaises(ne.NoiseError):
            ne.held_gain(6.5e-12, 0.0, 0.1e-12, 0.5e-12)

    def test_ctov_gain(self):
        self.assertAlmostEqual(ne.ctov_gain(1.0, 1e-12, 7e-12, 2e12) / (6 / 7 * 2e12), 1.0)
        with self.assertRaises(ne.NoiseError):
            ne.ctov_gain(1.0, 1e-12, 0.5e-12, 2e12)


class ReferralTest(unittest.TestCase):
    """A 1 pF capacitor sampled at 250 kHz and read through a gain of 2 mV/fF."""

    def test_single_capacitor(self):
        total, _ = ne.input_referred({"ktc": (K_T / 1e-12, 1.0)}, 2e12, FS)
        # 64 uV rms over 0 to 125 kHz is 0.18 uV/rtHz, or 0.091 aF/rtHz at 2 mV/fF
        self.assertAlmostEqual(total * 1e18, 0.0910, delta=0.0005)

    def test_gain_of_term_is_applied(self):
        one, _ = ne.input_referred({"ktc": (K_T / 1e-12, 1.0)}, 2e12, FS)
        four, _ = ne.input_referred({"ktc": (K_T / 1e-12, 4.0)}, 2e12, FS)
        self.assertAlmostEqual(four / one, 4.0)

    def test_terms_add_in_power(self):
        total, parts = ne.input_referred({"a": (K_T / 1e-12, 1.0), "b": (K_T / 1e-12, 1.0)}, 2e12, FS)
        self.assertAlmostEqual(total / parts["a"], math.sqrt(2))

    def test_bad_inputs_fail(self):
        with self.assertRaises(ne.NoiseError):
            ne.input_referred({"a": (-1.0, 1.0)}, 2e12, FS)
        with self.assertRaises(ne.NoiseError):
            ne.input_referred({"a": (1e-9, 1.0)}, 0.0, FS)


def good_operating_point():
    figures = {}
    for phase in ne.PHASES:
        for amplifier in ne.AMPLIFIERS:
            figures[f"op_{phase}_{amplifier}_tail_vsd_v"] = 0.44
            figures[f"op_{phase}_{amplifier}_cm_mv"] = 1.0
            figures[f"op_{phase}_{amplifier}_dm_mv"] = 0.0
    return figures


class OperatingPointTest(unittest.TestCase):

    def test_good_point_passes(self):
        self.assertEqual(ne.operating_point_failures(good_operating_point()), [])

    def test_pair_off_fails(self):
        figures = good_operating_point()
        figures["op_1a_ctov_tail_vsd_v"] = 0.0001
        self.assertEqual(len(ne.operating_point_failures(figures)), 1)

    def test_common_mode_off_either_way_fails(self):
        for value in (25.0, -25.0):
            figures = good_operating_point()
            figures["op_1b_integrator_cm_mv"] = value
            self.assertEqual(len(ne.operating_point_failures(figures)), 1)

    def test_missing_figure_fails(self):
        figures = good_operating_point()
        del figures["op_1b_compensator_dm_mv"]
        self.assertEqual(len(ne.operating_point_failures(figures)), 1)


class BenchTest(unittest.TestCase):
    """The post-processing of a bench folder whose spectra have known integrals."""

    GAINS = {"charge_gain_v_per_c": 2e12, "sum_cm_f": 7e-12, "vref_v": 1.0, "c0_f": 1e-12,
             "cf1_f": 0.5e-12, "ch1_f": 5e-12, "ci2_f": 0.25e-12, "cf2_f": 1e-12, "ch2_f": 1e-12}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.frequency = grid(1e3, 1e10, 20)
        summing, output = divide(6e-12, 0.5e-12, 5e-12, 0.2e-12)
        int_summing, int_feedback = divide(0.26e-12, 1e-12, 1e-12, 0.05e-12)
        gains = dict(self.GAINS, ctov_out_per_gate=output, ctov_sum_per_gate=summing,
                     int_sum_per_gate=int_summing, int_in_per_gate=0.0, int_fb_per_gate=int_feedback)
        with open(os.path.join(self.folder.name, "run.log"), "w") as handle:
            for name, value in list(good_operating_point().items()) + list(gains.items()):
                handle.write(f"{name} = {value}\n")
        self.held_gain = output

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, sources):
        write_raw(os.path.join(self.folder.name, name), self.frequency, sources)

    def fill(self, gate, integrator):
        """kT/C of 1 pF through 1 kOhm, times gate at the C-to-V gate in 1A and
        times integrator from an integrator device in 1B; the rest nearly silent."""
        rc = rc_density(self.frequency, 1e3, 1e-12)
        gate, integrator, quiet = max(gate, 1e-9), max(integrator, 1e-9), 1e-9
        self.write("held_gate.raw", {"n.xctov.xota.xinp.nsg13_lv_pmos": {"idid": gate * rc}})
        self.write("held_plate.raw", {"n.xctov.xota.xinp.nsg13_lv_pmos": {"idid": 0 * rc}})
        self.write("held_sum.raw", {"n.xctov.xota.xinp.nsg13_lv_pmos": {"idid": gate * rc}})
        for part in ("gate", "plate", "sum"):
            self.write(f"int_{part}.raw", {"n.xic.xota2.xinp.nsg13_lv_pmos": {"idid": quiet * rc}})
        self.write("sense.raw", {"n.xctov.xota.xinp.nsg13_lv_pmos": {"idid": quiet * rc},
                                 "n.xic.xota2.xinp.nsg13_lv_pmos": {"idid": integrator * rc}})

    def test_held_sample_of_known_variance(self):
        self.fill(1.0, 0.0)
        figures = noise_post.figures(self.folder.name)
        gain = (1 - 1 / 7) * 2e12
        expected = math.sqrt(K_T / 1e-12 * self.held_gain ** 2 / (FS / 2)) / gain
        self.assertAlmostEqual(figures["held_arthz"] / (expected * 1e18), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["cin_arthz"] / figures["held_arthz"], 1.0, delta=0.01)

    def test_integrator_sources_go_to_their_own_term(self):
        self.fill(0.0, 1.0)
        figures = noise_post.figures(self.folder.name)
        gain = (1 - 1 / 7) * 2e12
        expected = math.sqrt(K_T / 1e-12 / (FS / 2)) / gain
        self.assertAlmostEqual(figures["int_sense_arthz"] / (expected * 1e18), 1.0, delta=0.01)
        self.assertLess(figures["sense_arthz"], 1e-6)

    def test_failed_operating_point_gives_no_figure(self):
        self.fill(1.0, 0.0)
        with open(os.path.join(self.folder.name, "run.log"), "a") as handle:
            handle.write("op_1a_ctov_tail_vsd_v = 0.0001\n")
        with self.assertRaises(ne.NoiseError):
            noise_post.figures(self.folder.name)

    def test_missing_run_fails(self):
        self.fill(1.0, 0.0)
        os.remove(os.path.join(self.folder.name, "held_plate.raw"))
        with self.assertRaises(ne.NoiseError):
            noise_post.figures(self.folder.name)


if __name__ == "__main__":
    unittest.main()
