# ======================================================================
# noise_post.py  noise terms and total of the noise testbench
# ======================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise_estimate  # noqa: E402

FS = 250e3
NAMES = ["var_reset", "var_held", "var_sense", "var_int", "sum_gain", "ctov_gain", "int_gain"]


def figures(folder):
    run = measure.read_figures(os.path.join(folder, "run.log"), NAMES)
    # the integrator output also carries the C-to-V noise times its gain
    later = max(run["var_int"] / run["int_gain"] ** 2 - run["var_sense"], 0.0)
    terms = {
        "reset": (run["var_reset"], run["sum_gain"]),
        "held": (run["var_held"], run["sum_gain"]),
        "sense": (run["var_sense"], 1.0),
        "later": (later, 1.0),
    }
    total, parts = noise_estimate.input_referred(terms, run["ctov_gain"], FS)
    result = {f"{name}_arthz": value * 1e18 for name, value in parts.items()}
    result["cin_arthz"] = total * 1e18
    return result


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
