# ======================================================================
# loop.py  cycle-by-cycle model of the electromechanical loop
# ======================================================================
"""Sensor mechanics, C-to-V, integrator, compensator and one-bit quantizer,
stepped tick by tick over the 32-tick cycle of the readout."""

from dataclasses import dataclass, field, replace

import numpy as np

G0 = 9.80665
TICK = 125e-9
TICKS = 32


# ---------------------------------------------------------------- parameters
@dataclass(frozen=True)
class Sensor:
    c0: float = 1.0e-12      # rest capacitance, each side
    d0: float = 2.0e-6       # rest gap
    m: float = 0.797e-9      # proof mass
    k: float = 0.781         # spring constant
    q: float = 1.0           # quality factor
    cp: float = 5.0e-12      # pad capacitance, each node


@dataclass(frozen=True)
class Readout:
    vdd: float = 1.2
    vref: float = 1.0
    cf1: float = 0.5e-12
    cs_extra: float = 0.55e-12   # ODAC arrays and wiring on each summing node
    c_unit: float = 3.43e-15     # ODAC unit
    ci2: float = 0.25e-12
    cf2: float = 1.0e-12
    cf3: float = 0.05e-12
    ci32: float = 0.04e-12
    cff21: float = 0.8e-12
    cff22: float = 0.1e-12
    mod_enable: bool = True

    @property
    def vcmi(self):
        return self.vref / 3

    @property
    def vr16(self):
        return self.vref / 16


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
    """Differential C-to-V output per farad of sensor imbalance, ideal OTA."""
    return (readout.vref - cm_drop(sensor, readout)) / readout.cf1


def odac_lsb(sensor, readout):
    """Sensor-equivalent capacitance of one ODAC unit."""
    return readout.c_unit * readout.vr16 / (readout.vref - cm_drop(sensor, readout))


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


def advance(sensor, state, accel_g, mass_v, p_v, n_v, duration, steps=2):
    """Runge-Kutta integration of the proof mass over one tick."""
    damping = np.sqrt(sensor.k * sensor.m) / sensor.q
    vp, vn = p_v - mass_v, n_v - mass_v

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


# ---------------------------------------------------------------- loop
def run(accel_g, cycles, sensor=Sensor(), readout=Readout(), cmis=0.0, odac_code=0,
        dmod=None, state=None):
    """Bitstream (0/1) and per-cycle states for a constant input.

    cmis is the bondwire coupling from the mass pad to SENP (negative: to SENN).
    A positive odac_code adds units on the SENN side and so cancels a positive cmis."""
    state = state or State()
    if dmod is None:
        dmod = np.ones(cycles, dtype=bool) if readout.mod_enable else np.zeros(cycles, dtype=bool)
    gain = ctov_gain(sensor, readout)
    lsb = odac_lsb(sensor, readout)
    bits = np.zeros(cycles, dtype=int)
    trace = np.zeros((cycles, 4))
    for n in range(cycles):
        for tick in range(TICKS):
            if tick == 15:
                cap_p, cap_n = capacitances(sensor, state.x)
                imbalance = cap_p - cap_n + cmis - odac_code * lsb
                vc = gain * imbalance
                vi = state.vi + readout.ci2 / readout.cf2 * vc
                vp = (readout.ci32 * vi + readout.cff22 * vc
                      + readout.cff21 * (vc - state.vc)) / readout.cf3
                state.vc, state.vi, state.bs = vc, vi, int(vp > 0)
                trace[n] = (state.x, vc, vi, vp)
            mass_v, p_v, n_v = tick_voltages(sensor, readout, tick, state.bs, dmod[n])
            advance(sensor, state, accel_g, mass_v, p_v, n_v, TICK)
        bits[n] = state.bs
    return bits, trace, state


def mean_fs(bits):
    """Bitstream mean in units of full scale (+1 for every one, -1 for every zero)."""
    return float(np.mean(2 * np.asarray(bits) - 1))
