# ======================================================================
# loop_post.py  bitstream, decision and model figures of the loop benches
# ======================================================================

import os
import sys
from dataclasses import replace

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import loop  # noqa: E402
import measure  # noqa: E402

NAMES = ["bs", "stb", "dmod", "s1b", "vcmi", "xpos", "lost", "q1", "cp", "cn", "vip", "vin", "kp", "kn",
         "senp_e", "senn_e", "mass_e"]
LOG = ["accel_fs", "cmis_ff", "code", "cap_carea", "warmup", "counted", "input_start", "input_full", "vref_v",
       "Accepted timepoints"]

# full scale at an exact feedback impulse
FULL_SCALE_G = 8.0

# the bit of a cycle is read this long after the end of its sense phase
BIT_AFTER_SENSE = 60e-9

# the loop is read this long before the strobe line crosses vdd/2 at the
# comparator, ahead of the kick of the latch
READ_BEFORE_STROBE = 0.5e-9

# comparator inputs below this are not counted as decisions
LEAST_INPUT = 2e-3

# cycles compared with the loop model, after the first ones: the
# switched-capacitor CMFBs start from an operating point that leaves their
# outputs anywhere from 0.1 V to near VDD, and need four cycles to bring
# them within 15 mV of their level
SKIPPED = 4
COMPARED = 30


def strobe_states(time, wave, vdd):
    """Strobe instants and the loop states read just before each of them."""
    edges = measure.rising_edges(time, wave["q1"], vdd / 2)
    edges = edges[edges + 200e-9 <= time[-1]]
    if edges.size == 0:
        raise measure.MeasureError("the run has no comparator strobe")
    at = edges - READ_BEFORE_STROBE
    states = {
        "x": measure.sample(time, wave["xpos"], at) * 1e-9,
        "vc": measure.sample(time, wave["cp"] - wave["cn"], at),
        "vi": measure.sample(time, wave["vip"] - wave["vin"], at),
        "vp": measure.sample(time, wave["kp"] - wave["kn"], at),
        "dmod": measure.sample(time, wave["dmod"], at) > vdd / 2,
    }
    return edges, states


def model_readout(vdd, area, impulse):
    """Readout of the loop model at a MIM density that delivers the given
    feedback impulse."""
    readout = loop.netlist_readout(vdd, area)
    return replace(readout, feedback_hold=loop.hold_for_impulse(loop.Sensor(), readout, impulse))


def model_inputs(log, cycles):
    """Input of each cycle in g, as the deck ramps it."""
    return [8 * loop.ramp(n, log["accel_fs"], log["input_start"], log["input_full"]) for n in range(cycles)]


def model_differences(states, bits, log, vdd, impulse, skipped=SKIPPED, compared=COMPARED):
    """Largest differences between the loop and the model, cycle by cycle.

    The model starts with the mass centred and ramps the input as the
    benches do, delivers the feedback impulse of the transistor loop, and
    takes DMOD and the bits of that loop, so that it follows the same
    path."""
    cycles = skipped + compared
    if len(bits) < cycles:
        raise measure.MeasureError(f"only {len(bits)} cycles to compare, {cycles} needed")
    _, trace, _ = loop.run(model_inputs(log, cycles), cycles, readout=model_readout(vdd, log["cap_carea"], impulse),
                           cmis=log["cmis_ff"] * 1e-15, odac_code=int(log["code"]),
                           dmod=states["dmod"][:cycles], state=loop.State(),
                           bits=bits[:cycles])
    worst = {}
    for column, name, scale in [(0, "x", 1e9), (1, "vc", 1e3), (2, "vi", 1e3), (3, "vp", 1e3)]:
        apart = states[name][skipped:cycles] - trace[skipped:, column]
        worst[name] = float(np.max(np.abs(apart))) * scale
    return worst


def figures(folder, vdd):
    log = measure.read_figures(os.path.join(folder, "run.log"), LOG)
    cpu = measure.read_cpu_seconds(os.path.join(folder, "run.log"))
    time, wave = measure.read_wrdata(os.path.join(folder, "loop.dat"), NAMES)
    warmup, counted = int(log["warmup"]), int(log["counted"])

    bits, bit_edges = measure.bitstream(time, wave["bs"], wave["stb"], vdd)

    # every window after the start-up, which ends with the first reversal
    # once the input is whole, and not before the warm-up
    full = int(log["input_full"])
    reversal = full + measure.first_reversal(bits[full:], log["accel_fs"])
    first = max(warmup, reversal + 1)
    errors = measure.window_errors(bits, log["accel_fs"], first, counted)

    # a start-up that leaves fewer than half the windows of the run would
    # judge too few places of the minority bit
    planned = len(bits) - warmup - counted + 1
    if 2 * len(errors) < planned:
        raise measure.MeasureError(f"the start-up ends in cycle {first} and leaves {len(errors)} of {planned} windows")
    mean = measure.mean_fs(measure.window(bits, first, counted))

    # feedback impulse of each cycle after the start-up
    impulse = measure.cycle_impulses(time, wave, vdd, log["vref_v"], bit_edges[first], BIT_AFTER_SENSE)

    # decisions against the comparator input at each strobe
    strobes, states = strobe_states(time, wave, vdd)
    decided = measure.bits_after(strobes, bit_edges, bits)
    wrong = measure.wrong_decisions(states["vp"], decided, LEAST_INPUT)
    model = model_differences(states, decided, log, vdd, float(np.mean(impulse)))

    # VCMI at the end of 1A, in cycles with DMOD low and high
    sense = measure.rising_edges(time, wave["s1b"], vdd / 2)
    at = sense - 10e-9
    vcmi = measure.sample(time, wave["vcmi"], at)
    dmod = measure.sample(time, wave["dmod"], at) > vdd / 2
    low, high = vcmi[2:][~dmod[2:]], vcmi[2:][dmod[2:]]
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError("the run has no cycle with DMOD low or none with DMOD high")

    if len(strobes) <= first:
        raise measure.MeasureError(f"only {len(strobes)} strobes, the start-up lasts {first}")
    settled = time >= strobes[first]

    return {
        "input_fs": log["accel_fs"],
        "bs_mean_fs": mean,
        "mean_error_fs": abs(mean - log["accel_fs"]),
        "window_error_fs": float(np.max(errors)),
        "windows": len(errors),
        "first_reversal": reversal,
        "first_window": first,
        "impulse_ratio": float(np.mean(impulse)),
        "impulse_spread": float(np.ptp(impulse)),
        "full_scale_g": FULL_SCALE_G * float(np.mean(impulse)),
        "wrong_decisions": wrong,
        "vcmi_dmod_mv": 1e3 * abs(np.mean(high) - np.mean(low)),
        "mass_max_nm": float(np.max(np.abs(wave["xpos"][settled]))),
        # lost starts high in the operating point and clears at the first e1 edge
        "guard_trips": int(np.any(wave["lost"][time > sense[0]] > vdd / 2)),
        "model_mass_nm": model["x"],
        "model_ctov_mv": model["vc"],
        "model_integrator_mv": model["vi"],
        "model_compensator_mv": model["vp"],
        "odac_code": int(log["code"]),
        "time_points": int(log["Accepted timepoints"]),
        "cpu_s": cpu,
    }


if __name__ == "__main__":
    measure.print_figures(figures(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
