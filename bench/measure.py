# ======================================================================
# measure.py  waveform measurements shared by the testbenches
# ======================================================================

import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data is not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: rows[:, 2 * i + 1] for i, name in enumerate(names)}


def read_cpu_seconds(path):
    """CPU seconds of the simulator, from 'ps -o times' run inside the deck."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = re.findall(r"TIME[ \t]*\n[ \t]*(\d+)[ \t]*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no CPU time from ps")
    return float(found[-1])


def read_figures(path, names):
    """'name = value' lines that a deck echoed into its log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{path}: no line '{name} = value'")
        try:
            figures[name] = float(found[-1])
        except ValueError as error:
            raise MeasureError(f"{path}: '{name}' is not a number: {found[-1]}") from error
    return figures


# ---------------------------------------------------------------- C-to-V gain
def working_ctov_gain(gain, log_path):
    """A C-to-V gain in V/fF, checked against VREF/CF1 from the deck's log.

    A working C-to-V gives VREF/CF1 less the common-mode fall of its
    summing nodes, some 85% of it. A gain below half of VREF/CF1 means an
    amplifier that does not work, and any settling or offset figure read
    from it would say nothing."""
    deck = read_figures(log_path, ["vref_v", "cf1_pf"])
    if deck["vref_v"] <= 0 or deck["cf1_pf"] <= 0:
        raise MeasureError(f"{log_path}: VREF and CF1 must be positive")
    ideal = deck["vref_v"] / (deck["cf1_pf"] * 1e3)
    if not gain >= ideal / 2:
        raise MeasureError(f"C-to-V gain {gain * 1e3:.3g} mV/fF, below half of VREF/CF1 "
                           f"({ideal * 1e3:.3g} mV/fF): the amplifier does not work")
    return gain


# ---------------------------------------------------------------- edges
def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upward, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downward, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal), -threshold)


def sample(time, signal, at):
    """Signal at the given times, linearly interpolated."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(at, time, signal)


# ---------------------------------------------------------------- bitstream
def bitstream(time, bs, strobe, vdd, delay=60e-9):
    """Bits read at each rising strobe edge plus delay."""
    edges = rising_edges(time, strobe, vdd / 2)
    edges = edges[edges + delay <= time[-1]]
    return (sample(time, bs, edges + delay) > vdd / 2).astype(int), edges


def mean_fs(bits):
    """Mean of a bitstream in units of full scale (a one counts +1, a zero -1)."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    return float(np.mean(2 * bits - 1))


def window(bits, skip, count):
    """The counted window of a bitstream after skip warm-up bits."""
    if len(bits) < skip + count:
        raise MeasureError(f"only {len(bits)} bits, {skip + count} needed")
    return np.asarray(bits)[skip:skip + count]


def first_reversal(bits, input_fs):
    """Index of the first bit of the sign opposite to the input's: a one
    for a negative input, a zero for any other. Until it comes, the loop
    has not yet pulled the mass back."""
    bits = np.asarray(bits)
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("a bit is neither 0 nor 1")
    minority = 1 if input_fs < 0 else 0
    found = np.nonzero(bits == minority)[0]
    if found.size == 0:
        raise MeasureError("the bitstream never reverses")
    return int(found[0])


def window_errors(bits, input_fs, skip, count):
    """Error against input_fs of the mean of every count-bit window that
    starts at or after bit skip, one a bit, in units of full scale."""
    bits = np.asarray(bits)
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("a bit is neither 0 nor 1")
    if count < 1 or len(bits) < skip + count:
        raise MeasureError(f"only {len(bits)} bits, {skip + count} needed")
    sums = np.convolve(2 * bits[skip:] - 1, np.ones(count, dtype=int), mode="valid")
    return np.abs(sums / count - input_fs)


# ---------------------------------------------------------------- feedback
def feedback_impulse(time, gap_p, gap_n, starts, pulls_senn, vref, length=4e-6, phase=1e-6):
    """Feedback impulse of each cycle against VREF^2 over one phase.

    gap_p and gap_n are the voltages across the two gaps of the element,
    electrode less mass. Each cycle is integrated from its start (the end
    of the sense phase) over length, so the discharge after the feedback
    phase counts too. The other phases drive both gaps alike and cancel in
    gap_p^2 - gap_n^2. A pull on SENN counts positive where pulls_senn is
    set, a pull on SENP elsewhere, so a correct impulse reads near 1."""
    starts = np.asarray(starts, dtype=float)
    pulls_senn = np.asarray(pulls_senn, dtype=bool)
    if starts.shape != pulls_senn.shape or starts.size == 0:
        raise MeasureError(f"{starts.size} cycle starts against {pulls_senn.size} pulls")
    if not vref > 0 or not length > 0 or not phase > 0:
        raise MeasureError("VREF, the length and the phase must be positive")
    if starts.min() < time[0] or starts.max() + length > time[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    difference = gap_p ** 2 - gap_n ** 2
    ratios = []
    for start, senn in zip(starts, pulls_senn):
        inside = (time > start) & (time < start + length)
        t = np.concatenate([[start], time[inside], [start + length]])
        v = np.concatenate([[np.interp(start, time, difference)], difference[inside],
                            [np.interp(start + length, time, difference)]])
        impulse = float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)
        ratios.append((-impulse if senn else impulse) / (vref ** 2 * phase))
    return np.asarray(ratios)


def cycle_impulses(time, wave, vdd, vref, after, bit_after_sense=60e-9, cycle=4e-6):
    """Feedback impulse of every whole cycle whose sense phase ends at or
    after after. wave holds the sense line s1b, the bit bs, read
    bit_after_sense after the end of the sense phase, and the element
    nodes senp_e, senn_e and mass_e."""
    ends = falling_edges(time, wave["s1b"], vdd / 2)
    ends = ends[(ends >= after) & (ends + cycle <= time[-1])]
    if ends.size == 0:
        raise MeasureError("no whole cycle to read the feedback impulse from")
    pulls_senn = sample(time, wave["bs"], ends + bit_after_sense) > vdd / 2
    return feedback_impulse(time, wave["senp_e"] - wave["mass_e"], wave["senn_e"] - wave["mass_e"],
                            ends, pulls_senn, vref, length=cycle)


# ---------------------------------------------------------------- comparator
def bits_after(edges, strobe_edges, bits, within=200e-9):
    """The bit of each strobe edge that follows each of the given edges."""
    strobe_edges = np.asarray(strobe_edges)
    index = np.searchsorted(strobe_edges, edges, side="right")
    if np.any(index >= len(strobe_edges)):
        raise MeasureError("an edge has no bit strobe after it")
    if np.any(strobe_edges[index] - edges > within):
        raise MeasureError("a bit strobe is missing after an edge")
    return np.asarray(bits)[index]


def wrong_decisions(inputs, bits, least):
    """Bits against the sign of the comparator input, where the input is at least least."""
    inputs, bits = np.asarray(inputs, dtype=float), np.asarray(bits)
    if inputs.shape != bits.shape:
        raise MeasureError(f"{inputs.size} inputs against {bits.size} bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("a bit is neither 0 nor 1")
    counted = np.abs(inputs) >= least
    return int(np.count_nonzero(counted & ((inputs > 0) != (bits == 1))))


# ---------------------------------------------------------------- settling
def settling_error_pct(time, signal, t_start, t_sample, t_final):
    """Error at t_sample of a step that starts at t_start, against its value at t_final."""
    v0, v1, vf = sample(time, signal, [t_start, t_sample, t_final])
    step = vf - v0
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step has no size")
    return 100.0 * abs(v1 - vf) / abs(step)


def settling_error_to_line_pct(time, signal, t_start, t_sample, t_tail, t_end):
    """Error at t_sample against the straight line fitted to the tail from t_tail to t_end.

    A slow drift (leakage) stays in the line; what is left at t_sample is the
    part of the exponential that has not settled."""
    if not t_start < t_sample < t_tail < t_end:
        raise MeasureError("the times must rise: start, sample, tail, end")
    inside = (time >= t_tail) & (time <= t_end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the tail")
    # fit in microseconds from the tail start, so that the fit is well scaled
    slope, offset = np.polyfit((time[inside] - t_tail) * 1e6, signal[inside], 1)
    v0, v1 = sample(time, signal, [t_start, t_sample])
    settled = slope * (t_sample - t_tail) * 1e6 + offset
    step = settled - v0
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the step has no size")
    return 100.0 * abs(v1 - settled) / abs(step)



def print_figures(figures):
    """Print figures as the 'name = value' lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
