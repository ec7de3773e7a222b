# ======================================================================
# impulse_post.py  feedback impulse of the whole readout at rest
# ======================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["bs", "s1b", "senp_e", "senn_e", "mass_e"]

# ---------------------------------------------------------------- timing
FIRST_CYCLE     = 1.3125e-6   # tick 0 of cycle 0
CYCLE           = 4e-6
SKIPPED         = 2           # cycles before the first one counted
BIT_AFTER_SENSE = 60e-9       # the bit of a cycle is read this long after its sense phase

# ---------------------------------------------------------------- limits
LEAST_CYCLES    = 3
MOST_SPREAD     = 0.002

# A pull on the wrong side reads near -1; one that fails to drive, far below 1.
LOWEST_RATIO    = 0.9
HIGHEST_RATIO   = 1.1


def figures(folder, vdd):
    """Mean and spread of the feedback impulse of every whole cycle from
    cycle SKIPPED, against VREF^2 over one phase."""
    log = measure.read_figures(os.path.join(folder, "run.log"), ["vref_v"])
    time, wave = measure.read_wrdata(os.path.join(folder, "impulse.dat"), NAMES)

    ratios = measure.cycle_impulses(time, wave, vdd, log["vref_v"], FIRST_CYCLE + SKIPPED * CYCLE,
                                    BIT_AFTER_SENSE, CYCLE)
    if ratios.size < LEAST_CYCLES:
        raise measure.MeasureError(f"only {ratios.size} whole cycles after cycle {SKIPPED}, {LEAST_CYCLES} needed")

    ratio, spread = float(np.mean(ratios)), float(np.ptp(ratios))
    if not LOWEST_RATIO <= ratio <= HIGHEST_RATIO:
        raise measure.MeasureError(f"impulse ratio {ratio:.4g} is not within {LOWEST_RATIO} to {HIGHEST_RATIO}")
    if spread > MOST_SPREAD:
        raise measure.MeasureError(f"impulse ratio spreads {spread:.4g} over {ratios.size} cycles, "
                                   f"more than {MOST_SPREAD}")
    return {"impulse_ratio": ratio, "impulse_spread": spread, "impulse_cycles": ratios.size}
