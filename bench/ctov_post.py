# ======================================================================
# ctov_post.py  settling figures of the C-to-V testbench
# ======================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["cp", "cn", "s1b"]
CYCLE = 1          # the second cycle, after the CDS hold and the CMFB have settled
LIMIT_PCT = 0.1


def differential(path):
    time, wave = measure.read_wrdata(path, NAMES)
    return time, wave["cp"] - wave["cn"], wave["s1b"]


def sense_step(time, s1b, vdd):
    edges = measure.rising_edges(time, s1b, vdd / 2)
    if len(edges) <= CYCLE:
        raise measure.MeasureError(f"only {len(edges)} sense phases")
    return edges[CYCLE]


def figures(folder, vdd):
    cmis = measure.read_figures(os.path.join(folder, "run.log"), ["cmis_ff"])["cmis_ff"]

    # settling in the run whose sense phase lasts 1.75 us; leakage makes the
    # output drift slowly, so the settled trajectory is the line fitted from
    # 1.1 to 1.55 us, which ends before the comparator strobe kicks the
    # output 125 ns before the end of the phase
    time, vc, s1b = differential(os.path.join(folder, "settle.dat"))
    step = sense_step(time, s1b, vdd)
    error = measure.settling_error_to_line_pct(time, vc, step, step + 1e-6, step + 1.1e-6, step + 1.55e-6)
    final = measure.sample(time, vc, [step + 1e-6])[0]
    gain = measure.working_ctov_gain(final / cmis, os.path.join(folder, "run.log"))

    return {
        "error_pct": error,
        "settled": int(error <= LIMIT_PCT),
        "gain_mv_per_ff": gain * 1e3,
    }


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
