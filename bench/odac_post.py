# ======================================================================
# odac_post.py  offset DAC figures referred to the sensor
# ======================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["cp", "cn", "s1b"]

# the strobe line rises 125 ns before the end of the 1 us sense phase and
# kicks the output, so each cycle is read 5 ns before that
READ_AFTER_SENSE = 870e-9

# cycles of the code run: code 0, +code, -code, code 0 with the mismatch step
ZERO, PLUS, MINUS, STEP = 4, 5, 6, 7

# cycle at which the run with DMOD high is read against the code run
DMOD_CYCLE = 1


def outputs(path, vdd, cycles):
    """C-to-V output at the end of the sense phase of the given cycles."""
    time, wave = measure.read_wrdata(path, NAMES)
    edges = measure.rising_edges(time, wave["s1b"], vdd / 2)
    if len(edges) <= max(cycles):
        raise measure.MeasureError(f"{path}: only {len(edges)} sense phases")
    at = [edges[n] + READ_AFTER_SENSE for n in cycles]
    return measure.sample(time, wave["cp"] - wave["cn"], at)


def figures(folder, vdd):
    log = measure.read_figures(os.path.join(folder, "run.log"), ["cstep_ff", "code"])
    step, code = log["cstep_ff"], log["code"]
    if step <= 0 or code <= 0:
        raise measure.MeasureError("the mismatch step and the code must be positive")
    cpu = measure.read_cpu_seconds(os.path.join(folder, "run.log"))

    first, zero, plus, minus, stepped = outputs(os.path.join(folder, "odac_codes.dat"), vdd,
                                                [DMOD_CYCLE, ZERO, PLUS, MINUS, STEP])
    (dmod,) = outputs(os.path.join(folder, "odac_dmod.dat"), vdd, [DMOD_CYCLE])

    # a mismatch at SENP raises the output, a positive code lowers it
    gain = measure.working_ctov_gain((stepped - zero) / step, os.path.join(folder, "run.log"))
    lsb_n = (zero - plus) / code / gain
    lsb_p = (minus - zero) / code / gain
    if lsb_n <= 0 or lsb_p <= 0:
        raise measure.MeasureError(f"an ODAC array works against its code ({lsb_n:.3g}, {lsb_p:.3g} fF)")

    return {
        "gain_mv_per_ff": gain * 1e3,
        "lsb_ff": (lsb_n + lsb_p) / 2,
        "lsb_n_ff": lsb_n,
        "lsb_p_ff": lsb_p,
        "offset_ff": zero / gain,
        "dmod_shift_af": (dmod - first) / gain * 1e3,
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
