# ======================================================================
# loop_post.py  bitstream figures of the whole-readout testbenches
# ======================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["bs", "stb", "dmod", "s1b", "vcmi", "xpos", "lost"]


def figures(folder, vdd):
    log = measure.read_figures(os.path.join(folder, "run.log"), ["accel_fs", "warmup", "counted"])
    time, wave = measure.read_wrdata(os.path.join(folder, "loop.dat"), NAMES)
    bits, edges = measure.bitstream(time, wave["bs"], wave["stb"], vdd)
    counted = measure.window(bits, int(log["warmup"]), int(log["counted"]))
    mean = measure.mean_fs(counted)

    # VCMI at the end of 1A, in cycles with DMOD low and high
    sense = measure.rising_edges(time, wave["s1b"], vdd / 2)
    at = sense - 10e-9
    vcmi = measure.sample(time, wave["vcmi"], at)
    dmod = measure.sample(time, wave["dmod"], at) > vdd / 2
    low, high = vcmi[2:][~dmod[2:]], vcmi[2:][dmod[2:]]
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError("the run has no cycle with DMOD low or none with DMOD high")

    return {
        "input_fs": log["accel_fs"],
        "bs_mean_fs": mean,
        "mean_error_fs": abs(mean - log["accel_fs"]),
        "vcmi_dmod_mv": 1e3 * abs(np.mean(high) - np.mean(low)),
        "mass_max_nm": float(np.max(np.abs(wave["xpos"][time > time[-1] / 2]))),
        # lost starts high in the operating point and clears at the first e1 edge
        "guard_trips": int(np.any(wave["lost"][time > sense[0]] > vdd / 2)),
    }


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
