# ======================================================================
# phase_loop.py  loop stepped once a phase, with the offset loop
# ======================================================================
"""The readout of loop.py, with the proof mass advanced over each phase by
the exact solution of its equation of motion linearised about the
position at the start of the phase, so that the hundreds of modulation
periods of the offset loop take seconds."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

import loop
from loop import mean_square
from offset import OffsetLoop

CYCLE = loop.TICKS * loop.TICK
PERIOD = 1024            # cycles of one modulation period
HALF_PERIOD = PERIOD // 2


# ---------------------------------------------------------------- offsets
@dataclass(frozen=True)
class Offsets:
    """Static errors of the readout, referred to the sensor in farads."""
    lsb_positive: float = 0.25e-15   # ODAC step of a positive code (the array at SENN)
    lsb_negative: float = 0.25e-15   # ODAC step of a negative code (the array at SENP)
    ctov: float = 0.0                # C-to-V offset at code 0, as a mismatch at SENP
    dmod_shift: float = 0.0          # C-to-V shift with DMOD high, as a mismatch at SENP
    noise: float = 0.0               # input-referred noise density, F/rtHz
    quantizer: float = 0.0           # comparator offset at the compensator output, V

    def odac(self, code):
        return code * (self.lsb_positive if code > 0 else self.lsb_negative)

    @property
    def noise_rms(self):
        """Noise of one sample, the density folded into 0 to fs/2."""
        return self.noise * math.sqrt(0.5 / CYCLE)


# ---------------------------------------------------------------- phases
def phase_plan(dmod, hold=0.0):
    """(phase, seconds) of each stretch of constant sensor voltages, in the
    order of the cycle; 1B is cut at the strobe (1Q).

    The electrode ground lines rise hold late, so VREF and VDD last hold
    longer and the following stretch at 0 is that much shorter. The side
    left unpulled keeps its 1B level for the hold (2H). A negative hold cuts
    phase 2 and 3K short and never reaches 2H."""
    tick = loop.TICK
    sense = (("1A", 8 * tick), ("1B", 7 * tick), ("1Q", tick))
    feedback = (("2H", max(hold, 0.0)), ("2", 8 * tick + min(hold, 0.0)))
    if dmod:
        rest = (("3R", 2 * tick - hold), ("3K", 5 * tick + hold), ("3Z", tick - hold))
    else:
        rest = (("3R", 8 * tick - hold),)
    return tuple(stretch for stretch in sense + feedback + rest if stretch[1] > 0)


def damping(sensor, duration):
    """Decay rate of the free mass and its decay over duration."""
    alpha = math.sqrt(sensor.k * sensor.m) / sensor.q / (2 * sensor.m)
    return alpha, math.exp(-alpha * duration)


def advance(sensor, x, v, accel, square_p, square_n, duration, decay=None):
    """Position and velocity after duration, for element voltages whose
    squares are square_p and square_n.

    The electrostatic force is F0 + F1 (x - x0) about the start x0, so the
    mass obeys x'' + 2 a x' + w2 x = b, whose solution is exact. decay
    is damping(sensor, duration), given by a caller that repeats it."""
    area = sensor.c0 * sensor.d0
    gap_p, gap_n = sensor.d0 - x, sensor.d0 + x
    force = 0.5 * area * (square_p / gap_p ** 2 - square_n / gap_n ** 2)
    stiffness = area * (square_p / gap_p ** 3 + square_n / gap_n ** 3)

    alpha, envelope = decay or damping(sensor, duration)
    w2 = (sensor.k - stiffness) / sensor.m
    rest = (accel + (force - stiffness * x) / sensor.m) / w2
    y = x - rest

    # underdamped unless the electrostatic spring nears k; cmath covers both
    if w2 > alpha * alpha:
        wd = math.sqrt(w2 - alpha * alpha)
        cos, sin_wd = math.cos(wd * duration), math.sin(wd * duration) / wd
    else:
        wd = cmath.sqrt(w2 - alpha * alpha)
        cos, sin_wd = cmath.cos(wd * duration).real, (cmath.sin(wd * duration) / wd).real
    y_end = envelope * (y * cos + (v + alpha * y) * sin_wd)
    v_end = envelope * (v * cos - (w2 * y + alpha * v) * sin_wd)
    return rest + y_end, v_end


# ---------------------------------------------------------------- loop
@dataclass
class Record:
    bits: np.ndarray        # decisions, 0/1
    dmod: np.ndarray        # modulation of each cycle
    period_start: np.ndarray
    enable: np.ndarray
    codes: np.ndarray       # ODAC code used in each cycle
    accumulator: np.ndarray # offset-loop accumulator after each cycle, 1/256 LSB
    position: np.ndarray    # proof mass at the strobe
    peak: np.ndarray        # largest distance from centre at the ends of the phases
    residual: np.ndarray    # mismatch left in each cycle, F


def simulate(cycles, accel_g=0.0, sensor=loop.Sensor(), readout=loop.Readout(), offsets=Offsets(),
             cmis=0.0, code=0, offset_loop=None, mod_enable=True, seed=1, state=None,
             accel_step=None, start_cycle=0, keep_offset_loop=False):
    """Cycles of the loop from state (centred and at rest by default).

    With an OffsetLoop the code follows it from cycle to cycle, else the
    code is held (preset). accel_step = (cycle, g) adds g from that cycle.
    start_cycle places the run in the modulation period, and the returned
    state can continue it."""
    rng = np.random.default_rng(seed)
    noise = rng.standard_normal(cycles) * offsets.noise_rms
    state = state or loop.State()
    tau = sensor.tau
    ci2_cf2 = readout.ci2 / readout.cf2
    vcmi, drop = readout.vcmi, loop.cm_drop(sensor, readout)
    low = vcmi - drop
    alike = {"1A": vcmi - readout.vref, "1B": low, "1Q": low, "3R": 0.0, "3K": readout.vdd, "3Z": 0.0}
    levels = {phase: ((value, value),) * 2 for phase, value in alike.items()}  # electrode less mass
    levels["2H"] = ((readout.vref, low), (low, readout.vref))                  # for a zero and a one
    levels["2"] = ((readout.vref, 0.0), (0.0, readout.vref))
    plans = {dmod: phase_plan(dmod, readout.feedback_hold) for dmod in (False, True)}
    record = Record(*(np.zeros(cycles, dtype=int) for _ in range(6)), *(np.zeros(cycles) for _ in range(3)))
    last_p, last_n = getattr(state, "last", (0.0, 0.0))
    decays = {duration: damping(sensor, duration) for plan in plans.values() for _, duration in plan}
    x, v = state.x, state.v

    for n in range(cycles):
        cycle = start_cycle + n
        peak = 0.0
        dmod = bool(mod_enable and (cycle % PERIOD) < HALF_PERIOD)
        accel = accel_g if accel_step is None or cycle < accel_step[0] else accel_g + accel_step[1]
        fixed = cmis + offsets.ctov - offsets.odac(code) + (offsets.dmod_shift if dmod else 0.0)
        record.residual[n] = fixed - (offsets.dmod_shift if dmod else 0.0)

        for phase, duration in plans[dmod]:
            if phase == "1B":
                cap_p, cap_n = loop.capacitances(sensor, x)
                imbalance_1a = cap_p - cap_n
            elif phase == "1Q":
                cap_p, cap_n = loop.capacitances(sensor, x)
                vc = loop.ctov_output(sensor, readout, imbalance_1a, cap_p - cap_n, fixed + noise[n])
                if cycle < readout.startup_cycles:
                    vc = 0.0
                vi = state.vi + ci2_cf2 * vc
                vp = (readout.ci32 * vi + readout.cff22 * vc + readout.cff21 * (vc - state.vc)) / readout.cf3
                state.bs = int(vp > offsets.quantizer)
                state.vc, state.vi = vc, vi
                record.position[n] = x
            target = levels[phase][state.bs]
            square_p, last_p = mean_square(last_p, target[0], tau, duration)
            square_n, last_n = mean_square(last_n, target[1], tau, duration)
            x, v = advance(sensor, x, v, accel * loop.G0, square_p, square_n, duration, decays[duration])
            peak = max(peak, abs(x))

        record.bits[n], record.dmod[n], record.codes[n] = state.bs, dmod, code
        record.peak[n] = peak
        record.period_start[n] = cycle % PERIOD == 0
        record.enable[n] = mod_enable
        if offset_loop is not None:
            code = offset_loop.step(state.bs, int(dmod), int(cycle % PERIOD == 0), int(mod_enable))
            record.accumulator[n] = offset_loop.accumulator

    state.x, state.v, state.last = x, v, (last_p, last_n)
    return record, state, code
