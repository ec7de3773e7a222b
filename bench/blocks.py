# ======================================================================
# blocks.py  block figures for the model from the block decks
# ======================================================================

import math
import os
import re

import numpy as np

import measure
import noise_estimate as ne

MIM_AREA = 1.5e-15       # F/um2, typical
MIM_EDGE = 40e-18        # F/um, typical

DIVISION_AT = 1e6        # Hz, where the gate division is read
FLAT_SPAN = 10           # the closed-loop gain is flat over the first decade
FLAT_MAX = 0.01
MIN_POINTS = 12
DC_SPREAD_MAX = 0.01     # between the gains at 1 and 10 Hz
CHARGE_GAIN_MIN = 0.8    # closed-loop charge gain times CF1
CHARGE_GAIN_MAX = 1.05

AMPLIFIERS = ("ctov", "integrator", "compensator")

# what ngspice prints when a run or a line of the deck did not work
FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^\s*Undefined parameter|Unable to open input file|^\s*(Error|Fatal)\b|^\s*error:",
                    re.IGNORECASE | re.MULTILINE)


def log_failure(text):
    """The first line of a simulator log that says a run failed, or ''."""
    found = FAILED.search(text)
    if not found:
        return ""
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else None].strip()


# ---------------------------------------------------------------- operating point
def operating_point_failures(figures):
    """Failed checks of the amplifiers' operating points in 1B; a missing figure fails."""
    return [failure for amplifier in AMPLIFIERS
            for failure in ne.amplifier_failures(figures, f"op_{amplifier}")]


# ---------------------------------------------------------------- amplifier
def open_loop_gain_db(low, high):
    """DC gain in dB from the complex gains at 1 Hz (low) and 10 Hz (high).

    The gain must be positive and the same at both, so that it is the DC gain."""
    if not (math.isfinite(abs(low)) and math.isfinite(abs(high))) or abs(low) == 0:
        raise measure.MeasureError(f"open-loop gain {low} is no number")
    if not low.real > 0:
        raise measure.MeasureError(f"open-loop gain {low:.4g} is not positive: the inputs act the wrong way")
    if abs(abs(high) / abs(low) - 1) > DC_SPREAD_MAX:
        raise measure.MeasureError(f"open-loop gain moves from {abs(low):.4g} at 1 Hz to {abs(high):.4g} at 10 Hz")
    return 20 * math.log10(abs(low))


def read_sweep(path):
    """Frequency, closed-loop charge gain and complex summing-node per gate
    division of the wrdata file of ota_sense.sp."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if rows.shape[0] < MIN_POINTS or rows.shape[1] != 6:
        raise measure.MeasureError(f"{path}: expected 6 columns of data, found shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path}: data is not finite")
    frequency = rows[:, 0]
    if not np.array_equal(frequency, rows[:, 3]) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: the frequencies do not rise from above zero in both vectors")
    return frequency, rows[:, 1], rows[:, 4] + 1j * rows[:, 5]


def gate_capacitance(frequency, division, c_hold, at=DIVISION_AT):
    """Gate capacitance in F from the summing-node per gate division across
    the hold capacitor, read at the frequency at."""
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"the sweep does not reach {at:.3g} Hz")
    ratio = np.interp(math.log(at), np.log(frequency), division.real)
    part = np.interp(math.log(at), np.log(frequency), division.imag)
    if abs(part) > 0.01 * abs(ratio):
        raise measure.MeasureError(f"the division at {at:.3g} Hz is not real ({ratio:.4g}{part:+.4g}j)")
    try:
        return ne.gate_capacitance(c_hold, ratio)
    except ne.NoiseError as error:
        raise measure.MeasureError(str(error)) from error


def settling_tau(frequency, charge_gain):
    """Closed-loop time constant in s, 1/(2 pi f) at the frequency where the
    charge gain has fallen by 3 dB from its flat value at the start of the sweep."""
    frequency, charge_gain = np.asarray(frequency, dtype=float), np.asarray(charge_gain, dtype=float)
    if frequency.size < MIN_POINTS or charge_gain.shape != frequency.shape:
        raise measure.MeasureError("too few points in the sweep")
    if not charge_gain[0] > 0:
        raise measure.MeasureError("the charge gain is not positive")
    level = charge_gain / charge_gain[0]
    early = frequency <= FLAT_SPAN * frequency[0]
    if np.count_nonzero(early) < 2 or np.max(np.abs(level[early] - 1)) > FLAT_MAX:
        raise measure.MeasureError("the charge gain is not flat at the start of the sweep")
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise measure.MeasureError("the charge gain never falls by 3 dB")
    index = below[0]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = level[index - 1], level[index]
    corner = math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))
    return 1 / (2 * math.pi * corner)


def ota_figures(folder):
    """Open-loop gain, input capacitance and closed-loop time constant from
    the run of ota_sense.sp in folder."""
    log = os.path.join(folder, "run.log")
    failures = operating_point_failures(measure.read_figures(
        log, [f"op_{amplifier}_{name}" for amplifier in AMPLIFIERS for name in ("tail_vsd_v", "cm_mv", "dm_mv")]))
    if failures:
        raise measure.MeasureError("operating point: " + "; ".join(failures))
    deck = measure.read_figures(log, ["gain_1hz_re", "gain_1hz_im", "gain_10hz_re", "gain_10hz_im", "ch1_f", "cf1_f"])
    if not (deck["ch1_f"] > 0 and deck["cf1_f"] > 0):
        raise measure.MeasureError("CH1 and CF1 must be positive")
    gain = open_loop_gain_db(complex(deck["gain_1hz_re"], deck["gain_1hz_im"]),
                             complex(deck["gain_10hz_re"], deck["gain_10hz_im"]))

    frequency, charge_gain, division = read_sweep(os.path.join(folder, "ota_sense_ac.dat"))
    closed = charge_gain[0] * deck["cf1_f"]
    if not CHARGE_GAIN_MIN <= closed <= CHARGE_GAIN_MAX:
        raise measure.MeasureError(f"closed-loop charge gain {closed:.3g}/CF1: the C-to-V does not close its loop")
    return {
        "ota_gain_db": gain,
        "ota_cin_ff": gate_capacitance(frequency, division, deck["ch1_f"]) * 1e15,
        "ctov_tau_ns": settling_tau(frequency, charge_gain) * 1e9,
    }


# ---------------------------------------------------------------- MIM
def mim_typical(side):
    """Typical capacitance in F of a square MIM capacitor of side um."""
    return MIM_AREA * side ** 2 + MIM_EDGE * 4 * side


def mim_split(c_large, side_large, c_unit, side_unit):
    """Area density in F/um2 and edge in F/um from two square units."""
    for value in (c_large, side_large, c_unit, side_unit):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError("capacitances and sides must be positive")
    if not side_large > 2 * side_unit:
        raise measure.MeasureError("the large unit must be more than twice the side of the small one")
    area_large, area_unit = side_large ** 2, side_unit ** 2
    edge_large, edge_unit = 4 * side_large, 4 * side_unit
    determinant = area_large * edge_unit - area_unit * edge_large
    area = (c_large * edge_unit - c_unit * edge_large) / determinant
    edge = (c_unit * area_large - c_large * area_unit) / determinant
    if not area > 0 or edge < 0:
        raise measure.MeasureError(f"the two units give {area:.3g} F/um2 and {edge:.3g} F/um")
    return area, edge


def mim_figures(folder):
    """MIM density and edge at the corner from the run of mim.sp in folder."""
    deck = measure.read_figures(os.path.join(folder, "run.log"),
                                ["c_large_f", "c_unit_f", "side_large_um", "side_unit_um"])
    area, edge = mim_split(deck["c_large_f"], deck["side_large_um"], deck["c_unit_f"], deck["side_unit_um"])
    return {
        "mim_density": area / MIM_AREA,
        "mim_edge_af_um": edge * 1e18,
        "mim_large_ratio": deck["c_large_f"] / mim_typical(deck["side_large_um"]),
        "mim_unit_ratio": deck["c_unit_f"] / mim_typical(deck["side_unit_um"]),
    }
