# ======================================================================
# loop.py  cycle-by-cycle model of the electromechanical loop
# ======================================================================
"""Sensor mechanics, C-to-V, integrator, compensator and one-bit quantizer,
stepped tick by tick over the 32-tick cycle of the readout."""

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


# ---------------------------------------------------------------- loop
def run(accel_g, cycles, sensor=Sensor(), readout=Readout(), cmis=0.0, odac_code=0,
        dmod=None, state=None, bits=None):
    """Bitstream (0/1) and per-cycle states for a constant input.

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
    fixed = cmis - odac_code * odac_lsb(sensor, readout)
    decided = np.zeros(cycles, dtype=int)
    trace = np.zeros((cycles, 4))
    last = (0.0, 0.0)
    for n in range(cycles):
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
            mass_v, p_v, n_v = tick_voltages(sensor, readout, tick, state.bs, dmod[n])
            across = (p_v - mass_v, n_v - mass_v)
            advance(sensor, state, accel_g, lagged_rms(last[0], across[0], sensor.tau, TICK),
                    lagged_rms(last[1], across[1], sensor.tau, TICK), TICK)
            last = across
    return decided, trace, state


def mean_fs(bits):
    """Bitstream mean in units of full scale (+1 for every one, -1 for every zero)."""
    return float(np.mean(2 * np.asarray(bits) - 1))
