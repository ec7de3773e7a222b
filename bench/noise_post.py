# ======================================================================
# noise_post.py  noise terms and total of the noise testbench
# ======================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise_estimate as ne  # noqa: E402

FS = 250e3
CDS_DELAY = 1e-6        # from the end of 1A to the end of 1B
TOP_SHARE_MAX = 0.25

INTEGRATOR = {"xota2", "xcip", "xcin", "xisp", "xisn", "xirp", "xirn", "xr2p", "xr2n",
              "xchp", "xchn", "xu2p", "xu2n", "xcfp", "xcfn", "xf2p", "xf2n"}

GAINS = ["charge_gain_v_per_c", "sum_cm_f", "ctov_out_per_gate", "ctov_sum_per_gate",
         "int_sum_per_gate", "int_in_per_gate", "int_fb_per_gate",
         "vref_v", "c0_f", "cf1_f", "ch1_f", "ci2_f", "cf2_f", "ch2_f"]
OPERATING_POINT = [f"op_{phase}_{amplifier}_{name}" for phase in ne.PHASES for amplifier in ne.AMPLIFIERS
                   for name in ("tail_vsd_v", "cm_mv", "dm_mv")]


def in_integrator(path):
    return len(path) > 1 and path[0] == "xic" and path[1] in INTEGRATOR


def same_sources(*runs):
    first = runs[0]
    for run in runs[1:]:
        if run.devices != first.devices or run.kinds != first.kinds or not np.array_equal(run.frequency, first.frequency):
            raise ne.NoiseError("the runs of a joint term list different sources or frequencies")


def gains(run):
    """Capacitive gains from the AC division at each CDS gate in 1B."""
    cf1, ch1, ci2, cf2, ch2 = (run[name] for name in ("cf1_f", "ch1_f", "ci2_f", "cf2_f", "ch2_f"))
    c_gate = ne.gate_capacitance(ch1, run["ctov_sum_per_gate"])
    c_sum = ne.ground_capacitance(run["ctov_sum_per_gate"], [(cf1, run["ctov_out_per_gate"]), (ch1, 1.0)])
    int_gate = ne.gate_capacitance(ch2, run["int_sum_per_gate"])
    int_sum = ne.ground_capacitance(run["int_sum_per_gate"],
                                    [(ci2, run["int_in_per_gate"]), (cf2, run["int_fb_per_gate"]), (ch2, 1.0)])
    return {
        "held": ne.held_gain(c_sum + cf1, ch1, c_gate, cf1),
        "int_held": ne.held_gain(ci2 + int_sum, ch2, int_gate, ci2),
        "ctov": ne.ctov_gain(run["vref_v"], run["c0_f"], run["sum_cm_f"], run["charge_gain_v_per_c"]),
        "c_sum": c_sum,
        "c_gate": c_gate,
        "int_gate": int_gate,
    }


def held_term(folder, prefix, gain):
    gate, plate, both = (ne.read_spectra(os.path.join(folder, f"{prefix}_{part}.raw")) for part in ("gate", "plate", "sum"))
    same_sources(gate, plate, both)
    power = ne.joint_power(*(ne.source_power(run, "drop")[0] for run in (gate, plate, both)), gain)
    return gate, power, ne.band_variance(gate.frequency, power)


def sense_terms(folder):
    sense = ne.read_spectra(os.path.join(folder, "sense.raw"))
    plain, flicker = ne.source_power(sense, "cds")
    own = sense.select(in_integrator)
    variance = (ne.band_variance(sense.frequency, plain, ne.sense_weight(sense.frequency, CDS_DELAY))
                + ne.band_variance(sense.frequency, flicker, ne.cds_weight(sense.frequency, CDS_DELAY)))
    return sense, plain + flicker, variance, own


def largest(spectra, variance, count=5):
    """Shares of the largest groups of sources, by block instance."""
    groups = {}
    for device, value in zip(spectra.devices, variance):
        path = ne.device_path(device)
        key = ".".join(path[:2]) if len(path) > 1 else path[0]
        groups[key] = groups.get(key, 0.0) + value
    total = sum(groups.values())
    ranked = sorted(groups.items(), key=lambda item: -item[1])[:count]
    return ", ".join(f"{name} {100 * value / total:.0f}%" for name, value in ranked)


def figures(folder, notes=None):
    log = os.path.join(folder, "run.log")
    operating = measure.read_figures(log, OPERATING_POINT)
    failures = ne.operating_point_failures(operating)
    if failures:
        raise ne.NoiseError("operating point: " + "; ".join(failures))
    gain = gains(measure.read_figures(log, GAINS))

    held_runs, held_power, held_var = held_term(folder, "held", gain["held"])
    int_runs, int_power, int_var = held_term(folder, "int", gain["int_held"])
    sense, sense_power, sense_var, own = sense_terms(folder)

    terms = {
        "held": (held_var.sum(), 1.0),
        "sense": (sense_var[~own].sum(), 1.0),
        "int_held": (int_var.sum(), 1.0),
        "int_sense": (sense_var[own].sum(), 1.0),
    }
    tops = {
        "held": ne.top_share(held_runs.frequency, held_power, terms["held"][0]),
        "sense": ne.top_share(sense.frequency, sense_power[~own], terms["sense"][0]),
        "int_held": ne.top_share(int_runs.frequency, int_power, terms["int_held"][0]),
        "int_sense": ne.top_share(sense.frequency, sense_power[own], terms["int_sense"][0]),
    }
    for name, share in tops.items():
        if share > TOP_SHARE_MAX:
            raise ne.NoiseError(f"{name}: the density at the end of the sweep is {share:.2f} of the variance")

    total, parts = ne.input_referred(terms, gain["ctov"], FS)
    if notes is not None:
        notes.append(f"largest in held: {largest(held_runs, held_var)}")
        notes.append(f"largest in sense: {largest(sense, sense_var)}")
        notes.append(f"largest in int_held: {largest(int_runs, int_var)}")

    result = {
        "held_gain": gain["held"],
        "int_held_gain": gain["int_held"],
        "summing_cap_pf": gain["c_sum"] * 1e12,
        "gate_cap_ff": gain["c_gate"] * 1e15,
        "int_gate_cap_ff": gain["int_gate"] * 1e15,
        "ctov_gain_mv_per_ff": gain["ctov"] * 1e-12,
    }
    result.update({f"{name}_top_share": share for name, share in tops.items()})
    result.update({f"{name}_arthz": value * 1e18 for name, value in parts.items()})
    result["cin_arthz"] = total * 1e18
    return result


if __name__ == "__main__":
    try:
        lines = []
        measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), lines))
        print("\n".join(lines))
    except (ne.NoiseError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
