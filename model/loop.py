# ======================================================================
# loop.py  cycle-by-cycle model of the electromechanical loop
# ======================================================================
"""Sensor mechanics, C-to-V, integrator, compensator and one-bit quantizer,
stepped tick by tick over the 32-tick cycle of the readout."""

import functools
import math
from dataclasses import dataclass, replace

import numpy as np

G0 = 9.80665
TICK = 125e-9
TICKS = 32

MIM_AREA = 1.5e-15       # F/um2 at the typical corner
MIM_EDGE = 40e-18        # F/um
ODAC_SIDE = 1.45         # um


# ---------------------------------------------------------------- parameters
@dataclass(frozen=True)
class Sensor:
    c0: float = 1.0e-12      # rest capacitance, each side
    d0: float = 2.0e-6       # rest gap
    m: float = 0.797e-9      # proof mass
    k: float = 0.781         # spring constant
    q: float = 1.0           # quality factor
    cp: float = 5.0e-12      # pad capacitance, each node
    rp: float = 5.0e3        # routing resistance in series with each node

    @property
    def tau(self):
        """Lag of the element voltages behind the pads, through the routing
        resistance at both ends of the element."""
        return 2 * self.rp * self.c0


@dataclass(frozen=True)
class Readout:
    vdd: float = 1.2
    vref: float = 1.0
    cf1: float = 0.5e-12
    cs_extra: float = 0.35e-12   # ODAC array, wiring and switches on each summing node
    c_unit: float = 3.39e-15     # ODAC unit
    ci2: float = 0.25e-12
    cf2: float = 1.0e-12
    cf3: float = 0.05e-12
    ci32: float = 0.04e-12
    cff21: float = 0.8e-12
    cff22: float = 0.1e-12
    ctov_scale: float = 0.9925   # C-to-V output against charge conservation, finite OTA gain
    odac_scale: float = 1.01     # ODAC step against VREF/16, with its switch feedthrough
    mod_enable: bool = True
    startup_cycles: int = 1      # cycles after reset whose C-to-V output is lost
    feedback_hold: float = 0.0   # electrode ground lines rise this late (s); negative cuts phase 2 short

    def __post_init__(self):
        if not abs(self.feedback_hold) < TICK:
            raise ValueError(f"feedback hold {self.feedback_hold * 1e9:.4g} ns is not within one tick")

    @property
    def vcmi(self):
        return self.vref / 3

    @property
    def vr16(self):
        return self.vref / 16


def mim(drawn, area=MIM_AREA):
    """A MIM capacitor drawn square for the value drawn at the typical density."""
    side = math.sqrt(drawn / MIM_AREA)
    return area * side ** 2 + MIM_EDGE * 4 * side


def odac_unit(area=MIM_AREA):
    return area * ODAC_SIDE ** 2 + MIM_EDGE * 4 * ODAC_SIDE


def netlist_readout(vdd, area=MIM_AREA, **values):
    """Readout with the netlist's capacitors at a MIM density (cap_carea)."""
    drawn = Readout()
    scaled = {name: mim(getattr(drawn, name), area)
              for name in ("cf1", "ci2", "cf2", "cf3", "ci32", "cff21", "cff22")}
    scaled["c_unit"] = odac_unit(area)
    scaled.update(values)
    return replace(drawn, vdd=vdd, **scaled)


@dataclass
class State:
    x: float = 0.0      # displacement toward SENP
    v: float = 0.0      # velocity
    vc: float = 0.0     # C-to-V output of the last sense phase
    vi: float = 0.0     # integrator output
    bs: int = 0


# ---------------------------------------------------------------- sensor
def capacitances(sensor, x):
    area = sensor.c0 * sensor.d0
    return area / (sensor.d0 - x), area / (sensor.d0 + x)


def electrostatic_force(sensor, x, v_p, v_n):
    area = sensor.c0 * sensor.d0
    return 0.5 * area * (v_p ** 2 / (sensor.d0 - x) ** 2 - v_n ** 2 / (sensor.d0 + x) ** 2)


def cm_drop(sensor, readout):
    """Common-mode fall of the summing nodes at the proof-mass step."""
    total = sensor.c0 + sensor.cp + readout.cs_extra + readout.cf1
    return readout.vref * sensor.c0 / total


def ctov_gain(sensor, readout):
    """Differential C-to-V output per farad of sensor imbalance."""
    return readout.ctov_scale * (readout.vref - cm_drop(sensor, readout)) / readout.cf1


def ctov_output(sensor, readout, imbalance_1a, imbalance_1b, fixed):
    """Differential C-to-V output from charge conservation on the summing nodes.

    The sensor imbalance counts with the step it sees from the end of 1A to
    the strobe: VREF - VCMI for its value when the summing-node reset opens
    and VCMI less the common-mode fall for its value at the strobe. fixed is
    an imbalance that does not move (mismatch less the ODAC), which sees both."""
    drop = cm_drop(sensor, readout)
    charge = (imbalance_1a * (readout.vref - readout.vcmi)
              + imbalance_1b * (readout.vcmi - drop)
              + fixed * (readout.vref - drop))
    return readout.ctov_scale * charge / readout.cf1


def odac_lsb(sensor, readout):
    """Sensor-equivalent capacitance of one ODAC unit."""
    return readout.odac_scale * readout.c_unit * readout.vr16 / (readout.vref - cm_drop(sensor, readout))


def tick_voltages(sensor, readout, tick, bs, dmod):
    """Proof mass, SENP and SENN voltages during one tick."""
    vs = readout.vcmi
    if tick < 8:
        return readout.vref, vs, vs
    if tick < 16:
        low = vs - cm_drop(sensor, readout)
        return 0.0, low, low
    if tick < 24:
        return (0.0, 0.0, readout.vref) if bs else (0.0, readout.vref, 0.0)
    if 26 <= tick <= 30 and dmod:
        return 0.0, readout.vdd, readout.vdd
    return 0.0, 0.0, 0.0


def lagged_rms(old, new, tau, duration):
    """RMS over a tick of a voltage that settles from old to new with tau."""
    step = old - new
    ratio = tau / duration
    return np.sqrt(max(new * new + 2 * new * step * ratio + step * step * ratio / 2, 0.0))


@functools.lru_cache(maxsize=None)
def lag_terms(tau, duration):
    decay = math.exp(-duration / tau)
    return decay, tau / duration * (1 - decay), tau / (2 * duration) * (1 - decay * decay)


def mean_square(old, new, tau, duration):
    """Mean of v^2 over a stretch where v settles from old to new with tau,
    and the value of v at its end."""
    if tau <= 0:
        return new * new, new
    step = old - new
    decay, linear, square = lag_terms(tau, duration)
    return new * new + 2 * new * step * linear + step * step * square, new + step * decay


def tick_parts(sensor, readout, tick, bs, dmod):
    """(seconds, mass, SENP, SENN) of each part of a tick with constant voltages.

    The ground lines of the electrodes rise feedback_hold late, so an
    electrode grounded at the start of tick 16, 24 or 31 keeps its voltage
    that long into the tick. A negative hold grounds VREF and VDD that much
    before the end of ticks 23 and 30. The side left unpulled at tick 16 is
    known only from the strobe, so it is never grounded early."""
    hold = readout.feedback_hold
    now = tick_voltages(sensor, readout, tick, bs, dmod)
    if hold > 0 and tick in (16, 24, 31):
        before = tick_voltages(sensor, readout, tick - 1, bs, dmod)
        held = (now[0],) + tuple(old if new == 0.0 else new for old, new in zip(before[1:], now[1:]))
        if held != now:
            return (hold, *held), (TICK - hold, *now)
    if hold < 0 and tick in (23, 30):
        after = tick_voltages(sensor, readout, tick + 1, bs, dmod)
        cut = (now[0],) + tuple(0.0 if late == 0.0 else new for new, late in zip(now[1:], after[1:]))
        if cut != now:
            return (TICK + hold, *now), (-hold, *cut)
    return ((TICK, *now),)


def advance(sensor, state, accel_g, vp, vn, duration, steps=2):
    """Runge-Kutta integration of the proof mass over one tick, with the
    element voltages (electrode less mass) held at vp and vn."""
    damping = np.sqrt(sensor.k * sensor.m) / sensor.q

    def acceleration(x, v):
        force = electrostatic_force(sensor, x, vp, vn) - sensor.k * x - damping * v
        return accel_g * G0 + force / sensor.m

    h = duration / steps
    x, v = state.x, state.v
    for _ in range(steps):
        k1x, k1v = v, acceleration(x, v)
        k2x, k2v = v + 0.5 * h * k1v, acceleration(x + 0.5 * h * k1x, v + 0.5 * h * k1v)
        k3x, k3v = v + 0.5 * h * k2v, acceleration(x + 0.5 * h * k2x, v + 0.5 * h * k2v)
        k4x, k4v = v + h * k3v, acceleration(x + h * k3x, v + h * k3v)
        x += h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x)
        v += h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v)
    state.x, state.v = x, v


# ---------------------------------------------------------------- feedback impulse
def impulse_ratio(sensor, readout):
    """Feedback impulse of one cycle with the mass centred, in units of
    VREF^2 over the 1 us phase, with the lag of the phase model.

    Both electrodes start phase 2 at the 1B level. The pulled one rises to
    VREF and is grounded feedback_hold after tick 24, then discharges over
    3R until 3K drives both alike. The other keeps the 1B level for the
    hold, when positive, and then falls to 0."""
    hold, tau = readout.feedback_hold, sensor.tau
    level = readout.vcmi - cm_drop(sensor, readout)
    phase = 8 * TICK
    stretches = ((max(hold, 0.0), readout.vref, level),
                 (phase + min(hold, 0.0), readout.vref, 0.0),
                 (2 * TICK - hold, 0.0, 0.0))

    impulse, pulled, other = 0.0, level, level
    for duration, pulled_target, other_target in stretches:
        if duration <= 0:
            continue
        square_pulled, pulled = mean_square(pulled, pulled_target, tau, duration)
        square_other, other = mean_square(other, other_target, tau, duration)
        impulse += (square_pulled - square_other) * duration
    return impulse / (readout.vref ** 2 * phase)


def hold_for_impulse(sensor, readout, ratio):
    """The feedback_hold at which impulse_ratio is ratio.

    The ratio is affine in the hold on either side of 0, where the side
    left unpulled stops floating, so the line is taken on the side of the
    ratio asked for."""
    if not (math.isfinite(ratio) and 0.9 <= ratio <= 1.1):
        raise ValueError(f"impulse ratio {ratio} is not within 0.9 to 1.1")
    base = impulse_ratio(sensor, replace(readout, feedback_hold=0.0))
    probe = 10e-9 if ratio >= base else -10e-9
    slope = (impulse_ratio(sensor, replace(readout, feedback_hold=probe)) - base) / probe
    hold = (ratio - base) / slope
    reached = impulse_ratio(sensor, replace(readout, feedback_hold=hold))
    if abs(reached - ratio) > 1e-9:
        raise ValueError(f"a hold of {hold * 1e9:.4g} ns gives an impulse ratio of {reached:.6f}, not {ratio:.6f}")
    return hold


# ---------------------------------------------------------------- loop
def ramp(cycle, value, start, full):
    """Mean over a cycle of an input that rises in a straight line from the
    start of cycle start to value at the start of cycle full."""
    return value * min(max((cycle + 0.5 - start) / (full - start), 0.0), 1.0)


def run(accel_g, cycles, sensor=Sensor(), readout=Readout(), cmis=0.0, odac_code=0,
        dmod=None, state=None, bits=None):
    """Bitstream (0/1) and per-cycle states for an input in g, constant or
    one value a cycle.

    cmis is the bondwire coupling from the mass pad to SENP (negative: to SENN).
    A positive odac_code adds units on the SENN side and so cancels a positive
    cmis. Given bits, the loop feeds them back in place of its own decisions,
    so that its states can be compared cycle by cycle with another loop's;
    the bits returned are still its own decisions."""
    state = state or State()
    if dmod is None:
        dmod = np.ones(cycles, dtype=bool) if readout.mod_enable else np.zeros(cycles, dtype=bool)
    if bits is not None and len(bits) < cycles:
        raise ValueError(f"{len(bits)} bits for {cycles} cycles")
    inputs = np.broadcast_to(np.asarray(accel_g, dtype=float), (cycles,))
    fixed = cmis - odac_code * odac_lsb(sensor, readout)
    decided = np.zeros(cycles, dtype=int)
    trace = np.zeros((cycles, 4))
    last = (0.0, 0.0)
    for n in range(cycles):
        accel_g = inputs[n]
        for tick in range(TICKS):
            if tick == 8:
                cap_p, cap_n = capacitances(sensor, state.x)
                imbalance_1a = cap_p - cap_n
            if tick == 15:
                cap_p, cap_n = capacitances(sensor, state.x)
                vc = ctov_output(sensor, readout, imbalance_1a, cap_p - cap_n, fixed)
                if n < readout.startup_cycles:
                    vc = 0.0
                vi = state.vi + readout.ci2 / readout.cf2 * vc
                vp = (readout.ci32 * vi + readout.cff22 * vc
                      + readout.cff21 * (vc - state.vc)) / readout.cf3
                decided[n] = int(vp > 0)
                state.vc, state.vi = vc, vi
                state.bs = decided[n] if bits is None else int(bits[n])
                trace[n] = (state.x, vc, vi, vp)
            parts = tick_parts(sensor, readout, tick, state.bs, dmod[n])
            if len(parts) == 1:
                _, mass_v, p_v, n_v = parts[0]
                across = (p_v - mass_v, n_v - mass_v)
                advance(sensor, state, accel_g, lagged_rms(last[0], across[0], sensor.tau, TICK),
                        lagged_rms(last[1], across[1], sensor.tau, TICK), TICK)
                last = across
                continue

            # parts of a few ns do not settle, so their lag is followed exactly
            for duration, mass_v, p_v, n_v in parts:
                square_p, end_p = mean_square(last[0], p_v - mass_v, sensor.tau, duration)
                square_n, end_n = mean_square(last[1], n_v - mass_v, sensor.tau, duration)
                advance(sensor, state, accel_g, math.sqrt(max(square_p, 0.0)), math.sqrt(max(square_n, 0.0)),
                        duration)
                last = (end_p, end_n)
    return decided, trace, state


def mean_fs(bits):
    """Bitstream mean in units of full scale (+1 for every one, -1 for every zero)."""
    return float(np.mean(2 * np.asarray(bits) - 1))
