# ======================================================================
# noise_estimate.py  sampled-noise arithmetic of the clocked C-to-V
# ======================================================================
import math
import re

import numpy as np


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------- spectra
FLICKER = re.compile(r"flicker|1overf|1/f")


class Spectra:
    """Per-source noise power densities (V^2/Hz) of one .noise run."""

    def __init__(self, frequency, devices, kinds, power):
        self.frequency = frequency
        self.devices = devices
        self.kinds = kinds
        self.power = power

    def flicker(self):
        return np.array([bool(FLICKER.search(kind)) for kind in self.kinds], dtype=bool)

    def select(self, keep):
        """Mask of the sources whose device path satisfies keep(path)."""
        return np.array([bool(keep(device_path(device))) for device in self.devices], dtype=bool)


def device_path(device):
    """Instance path of a flattened ngspice device: n.xic.xota2.xinp.nsg13_lv_pmos gives
    ['xic', 'xota2', 'xinp']; a top-level device is its own path."""
    parts = device.split(".")
    return parts[1:-1] if len(parts) > 2 else [parts[-1]]


def read_raw(path):
    """Variable names and values (variables x points) of a real binary ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE).group(1))
        flags = re.search(r"^Flags:\s*(.*)$", header, re.MULTILINE).group(1)
    except AttributeError as error:
        raise NoiseError(f"{path}: header lacks its counts or flags") from error
    if "complex" in flags:
        raise NoiseError(f"{path}: complex data where noise densities are real")
    lines = header.split("\n")
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Variables:")) + 1
    except StopIteration as error:
        raise NoiseError(f"{path}: no variable list") from error
    names = [line.split("\t")[2] for line in lines[start:] if line.strip()]
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} announced")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise NoiseError(f"{path}: {len(data)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: data is not finite")
    return names, values


def read_spectra(path):
    """Per-source entries of the spectral plot of a .noise run.

    ngspice lists each device's total followed by its sources (total_kind).
    The totals are dropped, and the sources must add up to onoise_spectrum."""
    names, values = read_raw(path)
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first variable is {names[0]}, not frequency")
    frequency = values[0]
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise from above zero")
    devices, kinds, rows, total = [], [], [], None
    current = None
    for index, name in enumerate(names[1:], start=1):
        if name == "inoise_spectrum":
            continue
        if name == "onoise_spectrum":
            total = values[index]
            continue
        if not name.startswith("onoise_"):
            raise NoiseError(f"{path}: unexpected variable {name}")
        if current is not None and name.startswith(current + "_"):
            devices.append(current[len("onoise_"):])
            kinds.append(name[len(current) + 1:])
            rows.append(values[index])
            continue
        following = names[index + 1] if index + 1 < len(names) else ""
        if not following.startswith(name + "_"):
            raise NoiseError(f"{path}: {name} is neither a device total nor one of its sources")
        current = name
    if total is None or not rows:
        raise NoiseError(f"{path}: no onoise_spectrum or no noise sources")
    power = np.array(rows) ** 2
    summed = power.sum(axis=0)
    if np.any(np.abs(summed - total ** 2) > 1e-6 * total ** 2 + 1e-40):
        raise NoiseError(f"{path}: the sources do not add up to onoise_spectrum")
    return Spectra(frequency, devices, kinds, power)


# ---------------------------------------------------------------- integration
def cds_weight(frequency, delay):
    """Mean of |1 - exp(-j 2 pi f delay)|^2 = 2 (1 - cos(2 pi f delay)) over each
    interval between neighbouring frequencies, so that its fast ripple does not
    alias. Written with half angles, so that it stays exact near 0 Hz."""
    phase = 2 * math.pi * delay
    middle = phase * 0.5 * (frequency[:-1] + frequency[1:])
    half = phase * 0.5 * np.diff(frequency)
    small = half < 1e-3
    safe = np.where(small, 1.0, half)
    loss = np.where(small, half ** 2 / 6 - half ** 4 / 120, 1 - np.sin(safe) / safe)
    return 2 * (2 * np.sin(middle / 2) ** 2 + np.cos(middle) * loss)


def sense_weight(frequency, delay):
    """Weight of a sense-phase density that is not flicker: the CDS weight up to
    where it reaches 1, and 1 above. Below that the sense sample moves with
    the held one, or a slow drift of the floating summing net has only the
    sense phase to build up."""
    weight = cds_weight(frequency, delay)
    low = frequency[1:] <= 1 / (2 * delay)
    return np.where(low, np.minimum(weight, 1.0), 1.0)


def band_variance(frequency, power, weight=None):
    """Integral of each row of densities over 0 to the last frequency.

    Each interval is integrated as f S(f) over ln f, times its weight if one
    is given. Below the first frequency the density is taken as flat, or as
    nothing when weighted, since every weight vanishes at 0 Hz."""
    power = np.atleast_2d(np.asarray(power, dtype=float))
    area = 0.5 * (frequency[:-1] * power[:, :-1] + frequency[1:] * power[:, 1:]) * np.diff(np.log(frequency))
    if weight is None:
        return area.sum(axis=1) + frequency[0] * power[:, 0]
    if np.shape(weight) != (frequency.size - 1,):
        raise NoiseError("one weight is needed for each frequency interval")
    return (area * weight).sum(axis=1)


def source_power(spectra, flicker):
    """Densities of each source, split into plain rows and flicker rows.

    'drop' leaves flicker out, for a held sample whose flicker the sense
    sample cancels; 'cds' returns the flicker rows apart, for the CDS weight."""
    mask = spectra.flicker()
    plain = spectra.power.copy()
    plain[mask] = 0.0
    if flicker == "drop":
        return plain, np.zeros_like(plain)
    if flicker == "cds":
        weighted = np.zeros_like(plain)
        weighted[mask] = spectra.power[mask]
        return plain, weighted
    raise NoiseError(f"unknown flicker treatment {flicker}")


def joint_power(gate, plate, both, gain):
    """Density of gain*a + b from runs of a, b and a + b, source by source.

    For one source, |g Ha + Hb|^2 = g^2 |Ha|^2 + |Hb|^2 + g (|Ha + Hb|^2 - |Ha|^2 - |Hb|^2).
    Rows are sources and columns frequencies. A negative density is judged
    against the sum over every source at its frequency: a source whose
    transfer to a differential probe cancels by symmetry (a bias device)
    leaves densities near 1e-39 V^2/Hz that differ between the runs by tens
    of percent."""
    gate, plate, both = (np.asarray(x, dtype=float) for x in (gate, plate, both))
    if not (gate.shape == plate.shape == both.shape):
        raise NoiseError("the three runs have different sources or frequencies")
    result = gain ** 2 * gate + plate + gain * (both - gate - plate)
    scale = np.atleast_2d(gain ** 2 * gate + plate + both).sum(axis=0)
    if np.any(result < -1e-6 * scale - 1e-40):
        raise NoiseError("the joint density is negative: the three runs do not belong together")
    return np.maximum(result, 0.0)


def top_share(frequency, power, variance):
    """f_max S(f_max) against the variance: near 1 when the density has not fallen
    by the end of the sweep."""
    if not variance > 0:
        raise NoiseError("the variance is not positive")
    return frequency[-1] * float(np.sum(np.atleast_2d(power)[:, -1])) / variance


# ---------------------------------------------------------------- gains
def held_gain(c_node, c_hold, c_gate, c_ref):
    """Output change per volt held on a CDS gate, referred through c_ref.

    The gate node keeps its charge, so when the amplifier pulls the gate
    back the summing node moves by (1 + c_gate/c_hold) times as much, and
    the summing node keeps its charge too:
    ((c_node)(1 + c_gate/c_hold) + c_gate)/c_ref. For the C-to-V, c_node is
    every capacitor on the summing node except CH1 (CF1 included) and
    c_ref is CF1; for the integrator c_node leaves out cf2 and c_ref is ci2."""
    for value in (c_node, c_hold, c_ref):
        if not value > 0:
            raise NoiseError("capacitances must be positive")
    if c_gate < 0:
        raise NoiseError("the gate capacitance must not be negative")
    return (c_node * (1 + c_gate / c_hold) + c_gate) / c_ref


def gate_capacitance(c_hold, node_per_gate):
    """Gate capacitance from the summing-node voltage per gate voltage across CH."""
    value = c_hold * (node_per_gate - 1)
    if not node_per_gate > 0 or value < 0:
        raise NoiseError(f"summing node per gate {node_per_gate} is no capacitive division")
    return value


def ground_capacitance(node_per_gate, links):
    """Capacitance from a summing node to fixed potentials by its charge balance.

    links: (C, voltage of its far plate per gate voltage) of each capacitor
    whose far plate moves, the CDS gate's own CH with 1."""
    if not node_per_gate > 0:
        raise NoiseError(f"summing node per gate {node_per_gate} is not positive")
    value = sum(c * ratio for c, ratio in links) / node_per_gate - sum(c for c, _ in links)
    if value < 0:
        raise NoiseError("the charge balance gives a negative capacitance")
    return value


def ctov_gain(vref, c0, c_common, charge_gain):
    """C-to-V gain in V/F: the mass step of VREF on a capacitance change lowers the
    summing node by VREF C0 / c_common, and a charge reaches the output at charge_gain."""
    if not (vref > 0 and c0 > 0 and c_common > c0 and charge_gain > 0):
        raise NoiseError("the C-to-V gain needs positive values and c_common above c0")
    return (vref - vref * c0 / c_common) * charge_gain


# ---------------------------------------------------------------- folding and referral
def folded_density(variance, fs):
    """One-sided density (per hertz) of a sampled white variance over 0 to fs/2."""
    if variance < 0 or fs <= 0:
        raise NoiseError("variance and sampling rate must be positive")
    return variance / (fs / 2)


def input_referred(terms, gain_v_per_f, fs):
    """Input-referred density in F/rtHz of variances at the C-to-V output.

    terms: {name: (variance at its own node in V^2, gain from that node to the C-to-V output)}"""
    if gain_v_per_f <= 0:
        raise NoiseError("the C-to-V gain must be positive")
    total = 0.0
    contributions = {}
    for name, (variance, gain) in terms.items():
        density = folded_density(variance * gain ** 2, fs)
        contributions[name] = math.sqrt(density) / gain_v_per_f
        total += density
    return math.sqrt(total) / gain_v_per_f, contributions


# ---------------------------------------------------------------- operating point
TAIL_MIN_V = 0.15
CM_MAX_MV = 20.0
DM_MAX_MV = 20.0
PHASES = ("1a", "1b")
AMPLIFIERS = ("ctov", "integrator", "compensator")


def amplifier_failures(figures, prefix):
    """Failed checks of one amplifier's printed operating point under
    prefix; a missing figure fails.

    The tail node carries only the input pair, so a tail source with at least
    TAIL_MIN_V across it delivers its whole current through the pair."""
    try:
        tail = figures[f"{prefix}_tail_vsd_v"]
        common = figures[f"{prefix}_cm_mv"]
        difference = figures[f"{prefix}_dm_mv"]
    except KeyError as error:
        return [f"{prefix}: no figure {error}"]
    failures = []
    if not tail >= TAIL_MIN_V:
        failures.append(f"{prefix}: {tail:.3f} V across the tail, the pair is off")
    if not abs(common) <= CM_MAX_MV:
        failures.append(f"{prefix}: output common mode {common:.1f} mV from vcm")
    if not abs(difference) <= DM_MAX_MV:
        failures.append(f"{prefix}: output difference {difference:.1f} mV")
    return failures


def operating_point_failures(figures):
    """Failed checks of the printed operating points of both phases."""
    return [failure for phase in PHASES for amplifier in AMPLIFIERS
            for failure in amplifier_failures(figures, f"op_{phase}_{amplifier}")]
