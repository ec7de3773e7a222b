# ======================================================================
# clock_loss_post.py  proof-mass excursion while the clock stops
# ======================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["xpos", "e2p", "e2n", "ekv", "lost", "senp", "senn"]
GAP_NM = 2000.0


def figures(folder, vdd):
    run = measure.read_figures(os.path.join(folder, "run.log"), ["tstop1", "tgo1", "tstop2", "tgo2"])
    time, wave = measure.read_wrdata(os.path.join(folder, "clock_loss.dat"), NAMES)
    if time[-1] < run["tgo2"]:
        raise measure.MeasureError("the run ended before the clock restarted")

    # each stop must have frozen the logic in the phase it aims at
    middle1 = (run["tstop1"] + run["tgo1"]) / 2
    middle2 = (run["tstop2"] + run["tgo2"]) / 2
    e2p, e2n, ekv = (measure.sample(time, wave[name], [middle1, middle2]) for name in ("e2p", "e2n", "ekv"))
    if not (e2p[0] > vdd / 2 or e2n[0] > vdd / 2):
        raise measure.MeasureError("the first stop is not in the feedback phase")
    if not ekv[1] > vdd / 2:
        raise measure.MeasureError("the second stop is not in phase 3K with DMOD high")

    # the guard must hold every sensor node low during both stops
    late = [run["tstop1"] + 20e-6, run["tstop2"] + 20e-6]
    lost = measure.sample(time, wave["lost"], late)
    electrodes = np.concatenate([measure.sample(time, wave[name], late) for name in ("senp", "senn")])

    return {
        "mass_excursion_d0": float(np.max(np.abs(wave["xpos"]))) / GAP_NM,
        "guard_lost_stop1": int(lost[0] > vdd / 2),
        "guard_lost_stop2": int(lost[1] > vdd / 2),
        "electrode_max_v": float(np.max(electrodes)),
    }


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
