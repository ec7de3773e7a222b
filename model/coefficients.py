# ======================================================================
# coefficients.py  loop-filter ratios, warm-up and MSA from the loop model
# ======================================================================
"""Picks the integrator and compensator ratios, the warm-up of the
whole-readout testbenches and prints the maximum stable input."""

import itertools
import os
import sys
from dataclasses import replace
from multiprocessing import Pool

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

# ---------------------------------------------------------------- settings
KI_GRID  = [0.03, 0.05, 0.07, 0.1, 0.14]     # integrator weight against Kp
KD_GRID  = [4, 6, 8, 10, 12]                # difference weight against Kp
INPUTS   = [k / 32 for k in range(-16, 17)]  # within +-0.5 FS
SUPPLIES = [1.08, 1.32]
CYCLES   = 256
COUNTED  = 128
ONE_BIT  = 2 / COUNTED                      # one count of a 128-cycle mean
STARTUP  = 10                               # cycles within the start-up limit of 40 us

# fixed choices of the circuit
CF3      = 0.05e-12    # compensator feedback capacitor
SCALE    = 2.0         # Kp, so that the comparator sees tens of mV
A1       = 0.25        # integrator gain ci2/cf2
CF2      = 1.0e-12


def readout(ki, kd, vdd):
    """Readout whose compensator realises Ki : 1 : Kd, times SCALE."""
    return replace(loop.Readout(), vdd=vdd, cf3=CF3, cf2=CF2, ci2=A1 * CF2,
                   cff22=SCALE * CF3, cff21=SCALE * kd * CF3, ci32=SCALE * ki / A1 * CF3)


def window_errors(args):
    ki, kd, vdd, accel_fs = args
    sensor = loop.Sensor()
    start = loop.State(x=sensor.m * accel_fs * 8 * loop.G0 / sensor.k)
    bits, trace, _ = loop.run(accel_fs * 8, CYCLES, readout=readout(ki, kd, vdd), state=start)
    if np.max(np.abs(trace[:, 0])) > 0.1 * sensor.d0:
        return None
    return [abs(loop.mean_fs(bits[w:w + COUNTED]) - accel_fs) for w in range(CYCLES - COUNTED)]


def study(pool, ki, kd):
    jobs = [(ki, kd, vdd, a) for vdd in SUPPLIES for a in INPUTS]
    errors = pool.map(window_errors, jobs)
    if any(e is None for e in errors):
        return None
    return np.array(errors)


def stable(pool, ki, kd, accel_fs):
    errors = pool.map(window_errors, [(ki, kd, vdd, accel_fs) for vdd in SUPPLIES])
    return all(e is not None and max(e[64:]) <= ONE_BIT + 1e-9 for e in errors)


def main():
    with Pool(2) as pool:
        # ratios: no window after 16 cycles more than one count off,
        # then the fewest windows off by one
        best = None
        for ki, kd in itertools.product(KI_GRID, KD_GRID):
            errors = study(pool, ki, kd)
            if errors is None or errors[:, 16:].max() > ONE_BIT + 1e-9:
                continue
            off = int(np.sum(errors[:, 16:] > 1e-9))
            print(f"ki {ki:5.2f}  kd {kd:3.0f}  windows off by one {off}")
            if best is None or off < best[0]:
                best = (off, ki, kd, errors)
        if best is None:
            sys.exit("no ratio keeps every window within one count")
        _, ki, kd, errors = best

        # warm-up: first cycle after which every window holds, plus the
        # start-up time of the transistor circuit, in whole 8-cycle steps
        holds = [w for w in range(errors.shape[1]) if errors[:, w:].max() <= ONE_BIT + 1e-9]
        warmup = min(64, 8 * int(np.ceil(holds[0] / 8)) + 8 * int(np.ceil(STARTUP / 8)))

        # maximum stable input, in steps of FS/64 above 0.5 FS
        msa = 0.5
        for k in range(33, 64):
            if not stable(pool, ki, kd, k / 64):
                break
            msa = k / 64

    r = readout(ki, kd, 1.2)
    print()
    print(f"ratios       Ki {ki}  Kp 1  Kd {kd}  (scale {SCALE})")
    print(f"ci2 / cf2    {r.ci2 * 1e12:.3f}p / {r.cf2 * 1e12:.3f}p")
    print(f"ci32         {r.ci32 * 1e12:.3f}p")
    print(f"cff21        {r.cff21 * 1e12:.3f}p")
    print(f"cff22        {r.cff22 * 1e12:.3f}p")
    print(f"cf3          {r.cf3 * 1e12:.3f}p")
    print(f"warmup       {warmup} cycles")
    print(f"msa_fs = {msa:.4f}")


if __name__ == "__main__":
    main()
