# ======================================================================
# corner.py  model figures from the block parameters of one corner
# ======================================================================

import copy
import math
import os
import re
from dataclasses import replace

import numpy as np

import loop
import phase_loop
from offset import OffsetLoop

# ---------------------------------------------------------------- settings
MISMATCH       = 7.5e-15   # bondwire mismatch at SENP that the offset loop removes
WINDOW_LOG2    = 2         # the logic's default window of four periods
CONVERGE       = 512       # periods from code 0 before the record is judged
MEASURED       = 64        # periods of the suppression record
STEP_G         = 1.0       # input step after convergence
STEP_WINDOWS   = 4         # windows after the step in which the code's move is read
SENSE_TO_STROBE = 0.875e-6 # from the mass step to the comparator strobe
SEED           = 1

# whole-readout benches: input in FS, windows after the first, and their timing
LOOP_CASES     = {"loop": -0.9, "loop_typical": 0.25}
LOOP_WINDOWS   = {"loop": 21, "loop_typical": 1}
LOOP_RAMP      = (4, 12)   # cycles in which the input starts and is whole
LOOP_MOD_START = 8         # cycle in which MOD_EN has risen
LOOP_WARMUP    = 24
LOOP_COUNTED   = 128

MSA_CYCLES     = 768
MSA_SETTLE     = 256


# ---------------------------------------------------------------- readout of a corner
SC_VALUES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cir", "sc_values.sp")
CAPACITORS = ("cf1", "ch1", "ci2", "cf2", "cf3", "ci32", "cff21", "cff22")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def netlist_capacitors(path=SC_VALUES):
    """Drawn values of the switched-capacitor stages, from their .param lines."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in CAPACITORS:
        found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpn]?)\s*$", text,
                           re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} values of {name}")
        number, suffix = found[0]
        values[name] = float(number) * SUFFIX.get(suffix, 1.0)
    return values


def ctov_scale(sensor, readout, gain, c_gate, c_hold, tau):
    """C-to-V output against infinite OTA gain, from charge conservation on
    the summing node and on the OTA input behind CH1, times the part of
    the step settled at the strobe."""
    c_sum = sensor.c0 + sensor.cp + readout.cs_extra
    coupling = c_hold / (c_hold + c_gate)
    loading = c_sum + readout.cf1 + c_hold * (1 - coupling)
    settled = 1 - math.exp(-SENSE_TO_STROBE / tau)
    return settled / (1 + loading / (gain * coupling * readout.cf1))


def corner_model(parameters, vdd):
    """Sensor, readout and static errors of the corner's block figures."""
    sensor = loop.Sensor()
    area = loop.MIM_AREA * parameters["mim_density"]
    drawn = netlist_capacitors()
    readout = loop.netlist_readout(vdd, area, **{name: loop.mim(drawn[name], area)
                                                 for name in CAPACITORS if name != "ch1"})
    scale = ctov_scale(sensor, readout,
                       gain=10 ** (parameters["ota_gain_db"] / 20),
                       c_gate=parameters["ota_cin_ff"] * 1e-15,
                       c_hold=loop.mim(drawn["ch1"], area),
                       tau=parameters["ctov_tau_ns"] * 1e-9)
    readout = replace(readout, ctov_scale=scale)
    readout = replace(readout, feedback_hold=loop.hold_for_impulse(sensor, readout, parameters["impulse_ratio"]))
    offsets = phase_loop.Offsets(lsb_positive=parameters["lsb_n_ff"] * 1e-15,
                                 lsb_negative=parameters["lsb_p_ff"] * 1e-15,
                                 ctov=parameters["offset_ff"] * 1e-15,
                                 dmod_shift=parameters["dmod_shift_af"] * 1e-18,
                                 noise=parameters["noise_cin_arthz"] * 1e-18)
    return sensor, readout, offsets


# ---------------------------------------------------------------- figures
def suppression(sensor, readout, offsets):
    """Offset loop from code 0 against MISMATCH: suppression of the last
    MEASURED periods, their mean residual, and the state to go on from."""
    offset_loop = OffsetLoop(WINDOW_LOG2)
    periods = CONVERGE + MEASURED
    record, state, code = phase_loop.simulate(periods * phase_loop.PERIOD, sensor=sensor, readout=readout,
                                              offsets=offsets, cmis=MISMATCH, offset_loop=offset_loop,
                                              seed=SEED)
    per_period = record.residual.reshape(periods, phase_loop.PERIOD).mean(axis=1)
    codes = record.codes.reshape(periods, phase_loop.PERIOD).mean(axis=1)
    last = per_period[-MEASURED:]
    rms = float(np.sqrt(np.mean(last ** 2)))
    return {
        "suppression_db": 20 * math.log10(MISMATCH / rms),
        "residual_rms_af": rms * 1e18,
        "residual_mean_af": float(np.mean(last)) * 1e18,
        "code_mean": float(np.mean(record.codes[-MEASURED * phase_loop.PERIOD:])),
    }, (offset_loop, state, code, periods * phase_loop.PERIOD), (per_period, codes)


def step_move(sensor, readout, offsets, converged):
    """Largest difference, in LSB, between the accumulator after a STEP_G
    input step and without it, over STEP_WINDOWS windows from the same
    state. The step falls in the middle of a half period with DMOD high,
    where it weighs on one sign of the count alone."""
    offset_loop, state, code, cycle = converged
    window = phase_loop.PERIOD << WINDOW_LOG2
    step_at = cycle + phase_loop.HALF_PERIOD // 2
    accumulators = []
    for step in (None, (step_at, STEP_G)):
        record, _, _ = phase_loop.simulate(STEP_WINDOWS * window, sensor=sensor, readout=readout,
                                           offsets=offsets, cmis=MISMATCH, code=code,
                                           offset_loop=copy.deepcopy(offset_loop), state=copy.deepcopy(state),
                                           start_cycle=cycle, accel_step=step, seed=SEED + 1)
        accumulators.append(record.accumulator)
    return float(np.max(np.abs(accumulators[1] - accumulators[0]))) / 256


def window_errors(bits, accel_fs, count=LOOP_COUNTED):
    """Error of the mean of every count-bit window against the input, one a bit."""
    sums = np.convolve(2 * np.asarray(bits) - 1, np.ones(count, dtype=int), mode="valid")
    return np.abs(sums / count - accel_fs)


def loop_case(sensor, readout, offsets, accel_fs, cmis, windows=0):
    """Bitstream errors and mass excursion of the model for a whole-readout
    bench: mass centred, input rising over LOOP_RAMP, preset code, MOD_EN
    from LOOP_MOD_START, and windows more cycles than the warm-up and one
    window. As the bench does, every 128-cycle window is judged that starts
    after the first reversal once the input is whole, and not before the
    warm-up."""
    code = int(math.floor(cmis / (offsets.lsb_positive if cmis > 0 else offsets.lsb_negative) + 0.5))
    records, state = [], None
    for cycle in range(LOOP_RAMP[1]):
        record, state, _ = phase_loop.simulate(1, accel_g=8 * loop.ramp(cycle, accel_fs, *LOOP_RAMP), sensor=sensor,
                                               readout=readout, offsets=offsets, cmis=cmis, code=code,
                                               mod_enable=cycle >= LOOP_MOD_START, state=state,
                                               start_cycle=cycle, seed=SEED + cycle)
        records.append(record)
    rest = LOOP_WARMUP + LOOP_COUNTED + windows - LOOP_RAMP[1]
    record, _, _ = phase_loop.simulate(rest, accel_g=8 * accel_fs, sensor=sensor, readout=readout,
                                       offsets=offsets, cmis=cmis, code=code, state=state,
                                       start_cycle=LOOP_RAMP[1], seed=SEED)
    records.append(record)
    bits = np.concatenate([r.bits for r in records])
    minority = np.nonzero(bits[LOOP_RAMP[1]:] == (1 if accel_fs < 0 else 0))[0]
    if minority.size == 0:
        raise ValueError("the bitstream never reverses once the input is whole")
    reversal = LOOP_RAMP[1] + int(minority[0])
    first = max(LOOP_WARMUP, reversal + 1)
    errors = window_errors(bits[first:], accel_fs)
    if errors.size == 0:
        raise ValueError(f"the start-up lasts {first} cycles and leaves no window")
    peak = np.concatenate([r.peak for r in records])[first:]
    return {
        "mean_error_fs": float(errors[0]),
        "window_error_fs": float(np.max(errors)),
        "windows": int(errors.size),
        "mass_max_nm": float(np.max(peak)) * 1e9,
        "code": code,
    }


def stable(sensor, readout, offsets, accel_fs):
    """A constant input holds when the mass stays within 0.1 d0 and the
    mean after MSA_SETTLE cycles is within one count of a 128-cycle mean."""
    start = loop.State(x=sensor.m * accel_fs * 8 * loop.G0 / sensor.k)
    record, _, _ = phase_loop.simulate(MSA_CYCLES, accel_g=8 * accel_fs, sensor=sensor, readout=readout,
                                       offsets=offsets, state=start, seed=SEED)
    if np.max(record.peak) > 0.1 * sensor.d0:
        return False
    return abs(loop.mean_fs(record.bits[MSA_SETTLE:]) - accel_fs) <= 2 / LOOP_COUNTED + 1e-9


def msa(sensor, readout, offsets):
    """Largest input, in steps of FS/64 above 0.5 FS, that holds in both
    signs together with every step below it."""
    largest = 0.5
    for k in range(33, 64):
        if not (stable(sensor, readout, offsets, k / 64) and stable(sensor, readout, offsets, -k / 64)):
            break
        largest = k / 64
    return largest


def write_record(path, record):
    """Period means of the residual and the code, one row a period."""
    residual, codes = record
    with open(path, "w") as handle:
        handle.write("time_s,residual_af,code_mean\n")
        for period, (left, code) in enumerate(zip(residual, codes)):
            handle.write(f"{(period + 1) * phase_loop.PERIOD * phase_loop.CYCLE:.6g},{left * 1e18:.6g},{code:.6g}\n")


def figures(parameters, vdd, record_path=None):
    """Every figure of the model bench at one corner, and the offset
    loop's record of period means when a path is given."""
    sensor, readout, offsets = corner_model(parameters, vdd)
    model_gain = loop.ctov_gain(sensor, readout) * 1e-12        # mV/fF
    transistor_gain = parameters["ctov_gain_mv_per_ff"]
    result, converged, record = suppression(sensor, readout, offsets)
    if record_path:
        write_record(record_path, record)
    result.update({
        "model_ctov_gain_mv_per_ff": model_gain,
        "ctov_gain_error_pct": abs(model_gain / transistor_gain - 1) * 100,
        "ctov_gain_error_signed_pct": (model_gain / transistor_gain - 1) * 100,
        "ctov_scale": readout.ctov_scale,
        "feedback_hold_ns": readout.feedback_hold * 1e9,
        "step_code_move_lsb": step_move(sensor, readout, offsets, converged),
        "msa_fs": msa(sensor, readout, offsets),
    })
    mismatch = -MISMATCH if vdd < 1.1 else MISMATCH
    cases = {"loop": mismatch}
    if abs(vdd - 1.2) < 1e-6:
        cases["loop_typical"] = MISMATCH
    for name, cmis in cases.items():
        for key, value in loop_case(sensor, readout, offsets, LOOP_CASES[name], cmis, LOOP_WINDOWS[name]).items():
            result[f"{name}_{key}"] = value
    return result
