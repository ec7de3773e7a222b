# ======================================================================
# noise_estimate.py  input-referred noise of the clocked C-to-V
# ======================================================================
"""Each sampled noise variance is carried to the C-to-V output with its
own gain, folded into 0 to fs/2, summed and referred to the input
capacitance through the C-to-V gain. This is an estimate: ngspice has
no periodic noise analysis."""

import math


def folded_density(variance, fs):
    """One-sided density (per hertz) of a sampled white variance over 0 to fs/2."""
    if variance < 0 or fs <= 0:
        raise ValueError("variance and sampling rate must be positive")
    return variance / (fs / 2)


def input_referred(terms, gain_v_per_f, fs):
    """Input-referred density in F/rtHz.

    terms: {name: (variance at its own node in V^2, gain from that node to the C-to-V output)}"""
    if gain_v_per_f <= 0:
        raise ValueError("the C-to-V gain must be positive")
    total = 0.0
    contributions = {}
    for name, (variance, gain) in terms.items():
        density = folded_density(variance * gain ** 2, fs)
        contributions[name] = math.sqrt(density) / gain_v_per_f
        total += density
    return math.sqrt(total) / gain_v_per_f, contributions
