# ======================================================================
# model.py  block parameters of the error model at one corner
# ======================================================================

import json
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import blocks  # noqa: E402
import corner  # noqa: E402
import impulse_post  # noqa: E402
import measure  # noqa: E402
import noise_estimate as ne  # noqa: E402
import noise_post  # noqa: E402
import odac_post  # noqa: E402
from command import ROOT, flatten, run_deck, write_spiceinit  # noqa: E402

# the figures of odac_post under the names of the model
ODAC = {"lsb_n_ff": "lsb_n_ff", "lsb_p_ff": "lsb_p_ff", "lsb_ff": "lsb_ff", "offset_ff": "offset_ff",
        "dmod_shift_af": "dmod_shift_af", "gain_mv_per_ff": "ctov_gain_mv_per_ff"}

# as signoff runs a deck, so that wrdata keeps the digits of the odac bench
SETTINGS = ("set ng_nomodcheck", "set norefvalue", "set numdgt=10")

NOISE_TERMS = ("held", "sense", "int_held", "int_sense", "cin")

REQUIRED = (["ota_gain_db", "ota_cin_ff", "ctov_tau_ns", "mim_density", "mim_edge_af_um", "impulse_ratio"]
            + list(ODAC.values()) + [f"noise_{term}_arthz" for term in NOISE_TERMS])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, folder):
    """Run bench/NAME.sp in its own folder under folder; CPU seconds and its folder."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    start = child_cpu()
    run_deck("run", flatten(os.path.join(ROOT, "bench", f"{name}.sp")), place, init=folder)
    cpu = child_cpu() - start
    with open(os.path.join(place, "run.log"), errors="replace") as handle:
        failure = blocks.log_failure(handle.read())
    if failure:
        raise measure.MeasureError(f"{name}: {failure}")
    return cpu, place


def odac(place, vdd):
    figures = odac_post.figures(place, vdd)
    return {new: figures[old] for old, new in ODAC.items()}


def noise(place, vdd):
    return {f"noise_{name}": value for name, value in noise_post.figures(place).items()}


DECKS = [
    ("ota_sense", lambda place, vdd: blocks.ota_figures(place)),
    ("mim", lambda place, vdd: blocks.mim_figures(place)),
    ("odac", odac),
    ("impulse", impulse_post.figures),
    ("noise", noise),
]


def block_parameters(folder, vdd, decks=DECKS):
    """Parameters of every block deck and the CPU of each; failures as text."""
    parameters, failures = {}, []
    for name, figures in decks:
        try:
            cpu, place = run(name, folder)
            parameters.update(figures(place, vdd))
            parameters[f"cpu_{name}_s"] = cpu
        except (measure.MeasureError, ne.NoiseError, OSError) as error:
            failures.append(f"{name}: {error}")
        except SystemExit as error:
            failures.append(f"{name}: {error.code}")
    for name in REQUIRED:
        if name not in parameters:
            failures.append(f"no figure {name}")
        elif not math.isfinite(parameters[name]):
            failures.append(f"{name} is not finite")
    return parameters, failures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_spiceinit(folder, SETTINGS)

    parameters, failures = block_parameters(folder, vdd)
    measure.print_figures(parameters)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    if failures:
        sys.exit("model: " + "; ".join(failures))

    # the model with this corner's parameters
    start = resource.getrusage(resource.RUSAGE_SELF)
    figures = corner.figures(parameters, vdd, os.path.join(folder, "offset_loop.csv"))
    end = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_model_s"] = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
